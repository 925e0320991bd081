# The model's kick from EN was two to three times the transistors'

The EN step rings the crystal up before it grows. `kick_transistors.sp` runs the extracted macro from its operating
point in power-down with 1 nA in the crystal, EN rising at 100 ns as in the model's start-up, and `kick_model.sp`
runs the model the same way; the bench reads the motional current 20 us after EN (sqrt 2 times its RMS over 27
periods). With the model as it was, the model carried 37.2 nA at tt against the transistors' 17.7 nA (+111%),
+38% at ss_cold, +89% at ss_hot and +221% at ff_hot, while both grew at the same rate (11,430 and 11,250 per
second at tt). The model's start-up therefore reached CLKOK about 70 us early: 1.224 ms at tt.

Cause: the kick is the crystal's share of XG's rise at 13.56 MHz, so it follows how XG rises within the first few
periods after EN, as the clamp lets go and the pump lifts XG off VSS. Two parts of the model raised it too steeply:

- The clamp was a resistor scaled by its gate drive, linear above a threshold with a knee of 0.02 of the swing.
  On the transistors, with XG held at 0.1 V, its current fell from 163 uA at 200 ns after EN to 44, 9 and 1.6 uA
  40, 80 and 120 ns later, an NMOS fading through its threshold; the model's fell from 62 to 0.5 uA in 40 ns. At tt
  the model's XG rose from 25 to 128 mV in 100 ns, the transistors' in 150 ns, two periods.
- The pump, an NMOS follower with XG for its source, was an exponential with one slope through its currents at 0
  and 0.1 V. Above 0.1 V the transistor falls by e for each U_T in weak inversion: at 0.2 V it sources 1.4 uA at
  tt against the exponential's 3.3 uA.

The divider's time constant, fitted to XG's rise after a short power-down in which XS still held its running
level, made up for the rest of XG's rise (500 ns at tt) in a state that the start-up never sees.

Fix, in `model/marxo_amp.va` and `model/fit.py`:

- The clamp is an EKV NMOS from XG to VSS with T1's slope factor, its gate falling from VDD through its RC, less its
  leak once released (which the gate bias's fit holds). Its time constant and threshold are the least squares of
  ln(share) over its release at 0.1 V, from 0.8 down to 0.002 of its current, 2.4 to 4.9% RMS over the corners;
  at full gate it reads 31.7 ohm at 50 mV at tt against 32.4 ohm in the power-down sweep.
- The pump is the EKV current of a source follower, ipump F((V_P - v)/U_T)/F(V_P/U_T), its pinch-off V_P set by the
  two currents. Against transistor runs held at 0.05, 0.15 and 0.2 V at tt it reads 0.375, 0.0219 and 0.0038 of
  its current at VSS where they read 0.397, 0.0242 and 0.0048 (the exponential: 0.323, 0.034 and 0.011).
- The divider's time constant is fitted to XG's rise in the transistors' kick run itself, from power-down. At tt
  and ss_cold the model's XG then rises more slowly than the transistors' even with the divider at once, and the
  time constant stays at the search's shortest, 1 ns: XG's rise to 1 - 1/e of its way reads 3.62 us against
  3.46 us at tt and 7.89 against 7.76 us at ss_cold. The tail's headroom, tanh(v |v| / vsat^2), gives 38 uA at
  50 mV on XS against the mirror's 58 uA, so the model's XS follows XG less as T1 turns on and XG carries more
  of Ca. A headroom of tanh(v / vsat), within 1% of the mirror from 50 mV up, brought the rise to 3.48 us but
  moved the kick by under 0.1 point and the running amplitude by 1.6% at ss_cold, so the headroom stays.

The enable run keeps only its pinned macros (the tail, the pump and the clamp), to 5 us after EN. The transistors'
operating point in power-down falls back on a transient one at ss_cold, as the power-down sweeps do, and the kick
run lets that pass for the same reason (EN low, the buffer off).

After the fix the model carries 16.7, 8.2, 15.8 and 25.3 nA against 17.7, 9.4, 16.7 and 29.1 nA at tt, ss_cold,
ss_hot and ff_hot (-5.1, -12.6, -5.5 and -13.0%). What is left comes in the first 100 ns, where the pump lifts XG
against the clamp, and the model's XS rests elsewhere in power-down (0.27 V against 0.19 V at ff_hot), where only
leakage sets it. The start-up reaches CLKOK at 1.293, 1.298, 1.425 and 1.330 ms; `model_rn`, `model_growth` and
XG's running amplitude are unchanged to 0.05%.

The figures above are from the extracted macro before it held marxo_pwr, on the bench of commit 8ca262c (the same
at tt in a rerun of that commit's extraction: -5.2%, 17.65 against 16.73 nA, CLKOK at 1.293 ms). With marxo_pwr
in the schematic and not yet in the drawn macro, the bench ran on the schematic (`signoff sim signoff/marxo.toml
model --corner tt,ss_cold,ss_hot,ff_hot --samples 0 --schematic -j 2`, commit 0648728): the model carries 16.0,
8.7, 16.6 and 29.7 nA against 17.5, 10.3, 16.8 and 31.4 nA at tt, ss_cold, ss_hot and ff_hot (-8.7, -16.2, -1.5
and -5.4%), and the start-up reaches CLKOK at 1.227, 1.210, 1.326 and 1.259 ms.
