# Model's growth run stalled at ff_hot

The model's enable states are first-order lags of EN. To let each state fall as fast as the power-down switches
act and rise with its own fitted time constant, the time constant was first written in front of the derivative,
`I(state) <+ tau(enable) * ddt(V(state))`. The model bench at tt, ss_cold and ss_hot then ran as before, but
`growth_model` at ff_hot, with EN held high, took 2.4 million Newton iterations for its first microsecond
(20 thousand at tt) and had not finished after eight minutes. Setting the pump's current to zero, or moving the
clamp's threshold, the enable's width or the tail's time constant to their tt values, left the count unchanged.

Cause: OpenVAF's handling of a voltage-dependent factor times `ddt()`. The same equation written with the time
constant inside the derivative, `ddt(tau(enable) * V(state))`, had run at every corner, but it adds a term in
d(tau)/dt at every edge of EN.

Fix: each state keeps a fixed capacitance and carries its time constant in its conductance,
`I(state) <+ (V(state) - enable) * tautail / tau(enable)` beside `ddt(tautail * V(state))`. The first microsecond
at ff_hot took 20 thousand iterations again, as at tt.
