Design review
=============

The plan was reviewed before any circuit was drawn, and again later on the plan and the specification alone.
Each case below was worked by hand against the plan's own equations and the kit's figures. The table keeps the
failing case, how serious it is, what was changed, and the run that shows it. Status is as of the commit that
carries this file.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 22 10

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - R1
     - A 300 uA tail and nothing else limiting the swing: the fundamental of about 1.9 I_T needs 0.7 to 1.0 V of
       gate drive at the critical G_m, so XG would swing from about -0.1 to 1.7 V at 1.08 V and XS would push T1
       into triode.
     - high
     - The tail is set for the amplitude (150 uA from 25 uA at 1:6 in the first cut, 122 uA from a reference of
       1.2 units since N5) and T1 runs in weak inversion for its g_m. Amplitude regulation stays a later mode.
     - ``osc`` finds the running motional current (``im_run_ma``) and prints the extremes of XG, XS and the
       buffer input there, held by the project's rows to VSS - 0.3 V and VDD + 0.3 V (N5). The transistor
       start-up from 1 nA (``make startup``) stopped at the first CLKRAW edges at T/100 and is not run again:
       the start-up moves to the model (``notes/startup-timestep.md``).
     - in CI
   * - R2
     - EN falls while the crystal runs. With node1 grounded, the gate bias collapses in a few microseconds while the
       crystal rings for about 0.4 ms, so XG would sit below -0.3 V for about 160 us.
     - high
     - In power-down XG is clamped to VSS by an NMOS of 100 ohm or less.
     - ``pd`` starts from the running current, drops EN and prints ``xg_min_v`` (project row ``pd_xg``).
     - in CI
   * - R3
     - ``osc`` passes with a dead amplifier: the crystal's Q of about 16,800 lets it ring down only 10% in the
       40 us window, rail to rail at the right frequency.
     - high
     - ``osc`` starts at the running current that it finds itself (N5), and ``good_cycles_pct`` is 0 when XG's
       envelope decays faster than R1/(4 L1).
     - Known-answer tests of the envelope rule on both sides of the threshold. A planted copy with T1's drain on
       XS, a dead amplifier, fails ``runs_tt`` while ``freq`` and ``duty`` still pass. The planted one-finger T1
       keeps more than twice R1, so it still runs: it fails ``rn``, and its ``runs_tt`` entry is a listed miss.
       Both are planted in the schematic and the layout, which ``rn`` and ``osc`` simulate.
     - in CI
   * - R4
     - Trapezoidal integration lowers a resonator's frequency by (w h)^2/12. At 100 points a period that is
       -330 ppm, more than the room in the frequency window; gear damps a 1 nA start-up away.
     - high
     - method=trap in every crystal deck. ``osc``, ``pn``, ``xtal`` and ``reen`` run at 0.2 ns (T/369), where
       trap's error is -24 ppm: after ``osc`` stopped once at ff_hot at 0.18 ns they ran at 0.1 ns, and went
       back when the whole-circuit benches moved to the extracted macro (``notes/osc-ff-hot-timestep.md``,
       ``notes/extracted-osc-time.md``). The start-up run uses T/400 with tight vntol and abstol (T/100
       stopped it at the first clock edges). The model's start-up runs at T/50, where only the frequency moves
       (0.13%), once no bridge of the logic puts breakpoints on the crystal
       (``notes/model-startup-event-damping.md``).
     - ``xtal`` rings the crystal and its loads alone with ``osc``'s options and prints its error against
       f_s (1 + C1/(2 (C_0 + C_L))) (project row ``xtal_freq``, 30 ppm). The model's growth deck runs at the
       start-up's step (project row ``model_growth``, -0.36 to -0.38% in run I).
     - in CI
   * - R5
     - Sizing without the body effect and the conductance at XS: g_mb and g_ds take R_n from 220 to 192 ohm at
       4.0 mS, and a model without g_mb reads 10 to 24% high.
     - high
     - ``model/size_core.py`` evaluates the admittance with G_s = g_mb + g_ds1 + g_ds2, read from the transistor
       bench. The model's control voltage is referred to the bulk.
     - Tests of ``size_core.py`` (the specification's 1.8 mS and 575 ohm with G_s = 0, and a case with G_s); the
       row ``model_rn`` once the model exists.
     - sizing in CI; model pending
   * - R6
     - The bench's reference mirror on the measured supply: its 25 uA diode branch lands in the power-down figure,
       and the running figure counts IBIAS twice.
     - high
     - The bench mirror has a supply of its own; 0 V sense sources sit at the VDD and IBIAS pins and every current
       figure is their sum.
     - Rows ``idd_run`` and ``ipd``; the sense sources are in every deck.
     - in CI
   * - R7
     - CLKOK after 2048 edges rises when XG carries only a few percent of its amplitude, where trip offset moves the
       duty cycle, and runt edges can clock the counter.
     - medium
     - The count is set on the model so that XG has reached half its running amplitude at the slowest corner; the
       buffer's last stage has hysteresis.
     - The model deck's amplitude at CLKOK against the running one, and the logic bench's runt pulses.
     - in CI: ``EDGES`` = 8192, set on the model, whose bench finds the model's own running amplitude (drift
       0.1% per 100 us or less) and holds XG's amplitude over the last microsecond before CLKOK to half of it
       (project row ``clkok_amplitude``, 69.0% at ss_hot, the least, in the ``.ci/run`` of the tree of 29042a6);
       CLKOK 1.21 to 1.35 ms after EN; runt pulses in ``logic_bench``. CLKRAW stays digital in the model's deck,
       because bridging it back to the analog side damped the crystal at every edge and read the amplitude
       about 11% low (``notes/model-startup-event-damping.md``)
   * - R8
     - No transistor run ever sees CLK, so a dead or mis-wired output path passes every transistor row.
     - medium
     - Once the logic exists, ``osc`` or a recorded make target measures CLK after CLKOK.
     - The third step's whole-circuit run.
     - in CI: ``osc``'s measured run carries ``marxo_ctl`` through d_cosim, compiled with a count of 256 so that
       CLKOK rises inside the window (19.04 us), and project rows hold CLK to no edge while CLKOK is low
       (``clk_early``, 0), to lose at most the one CLKRAW edge before the latch opens (``clk_lost``, 0) and to
       pass no high phase shorter than 45% of the period (``clk_short``, 49.62 to 50.05%), at every corner
       (the ``.ci/run`` of bab553b, extracted). The model deck does not check CLK.
   * - N1
     - While XG is still quiet after EN rises, the buffer's first stages rest at their trip points at full gain,
       and their amplified noise could toggle CLKRAW. The counter would then raise CLKOK with no oscillation, and no
       noiseless transient would show it.
     - high
     - The last stage's hysteresis is sized against the buffer's own noise referred to its input, and the
       smallest XG swing that toggles CLKRAW is measured on the transistors. The start-up model will use that
       threshold instead of a behavioural guess.
     - ``bufsense`` prints the toggle threshold at XG, the integrated noise and their margin, held by the
       project's rows ``buf_toggle`` (5 mV or more) and ``buf_noise_margin`` (7 or more) at every corner.
     - buffer in CI; the start-up model is not built yet
   * - N2
     - Negative resistance, its mismatch run and frequency signed off on the schematic alone: a worst sample of
       143 ohm before wiring, 138 ohm after, would pass.
     - high
     - ``marxo_ana`` is drawn whole. ``signoff/marxo.toml`` simulates its extracted netlist in every bench that
       holds the macro (``rn`` and its mismatch run, ``osc``, ``pd``, ``reen``, ``pn``), with each transistor's
       parallel fingers merged into one instance so that the benches fit CI's time
       (``notes/extracted-osc-time.md``).
     - ``signoff/marxo_ana.toml`` (DRC, LVS, Magic's extraction and ``rn`` at four corners) and every row of
       ``signoff/marxo.toml`` on the merged extraction.
     - in CI
   * - N3
     - ``pd`` averaged the power-down current at 39 to 40 us, while XS (71 pF) was still draining and T1 still
       cut off: 0.177 uA at ff_hot against 0.499 uA settled, where T1 carries the tail's 329 nA of leakage,
       the IBIAS switch leaks 91 nA and the buffer's headers 23 nA, leaving nothing for the logic.
     - high
     - A switch between XS and the tail's drains, and the IBIAS switch as two 0.13 um NMOS in series, where
       the halo keeps the leakage lowest. ``pd`` takes the current from a second run with the motional arm at
       rest, over two late windows (3.0 to 3.5 and 3.5 to 4.0 ms) that must agree
       (``notes/power-down-settled-current.md``).
     - ``pd`` prints both windows, the drift between them (project row ``ipd_settled``, within 5%) and the
       macro's own share (project row ``ipd_analog``, 0.25 uA or less) beside the ``ipd`` row, at ff_hot.
     - in CI
   * - N4
     - EN low for a few microseconds, then high again while the crystal still rings: the clamp lets go with
       XG's bias at VSS, Rg takes about 6 us to rebuild it, and XG swings to -0.54 V at tt, with 1.74 V
       between T1's drain and gate.
     - high
     - The clamp is released over about 0.2 us, and for about a microsecond and a half after EN rises a pump,
       an NMOS from VDD whose gate sits one replica threshold above VSS, sources current into XG whenever XG
       reaches VSS. XG's bias is back within two or three cycles (``notes/re-enable-during-ring-down.md``).
       No minimum EN-low time is needed.
     - ``reen`` raises EN 8 us after it fell, at four phases of the crystal, from 0.8 mA of motional current:
       project rows ``reen_xg`` (-0.3 V or more), ``reen_t1_vdg`` and ``reen_t1_vgs`` (1.5 V or less) at
       every corner.
     - in CI
   * - N5
     - ``osc`` ran 60 us from a hand-set seed while the amplitude settles over about 0.36 ms, so it never saw the
       running state. At ff_hot the envelope converged toward 0.89 mA, where XG's top reached VDD + 0.39 V and
       T1's oxide saw more than 1.5 V.
     - medium-high
     - ``osc`` finds the running motional current itself (two bounding runs and the zero of the envelope's
       growth on a straight line in 1/A) and measures from there. The divider moves less over the corners
       (node1 0.60 to 0.84 V) and the tail sinks 122 uA at tt, from a reference of 1.2 units
       (``notes/running-amplitude.md``).
     - Project rows ``osc_drift`` (2% per 100 us at most), ``osc_current`` (the measured window within 5% of
       the running current that its own growth gives) and ``oxide`` (1.5 V at most) beside the node-extreme
       rows, at every corner; ``pn`` takes its signal power from the same search.
     - in CI
   * - N6
     - ``pd`` held only ``marxo_ana`` and the clock load. The routed ``marxo_ctl`` (80 cells) as transistors, EN
       and CLKRAW low, at ff, 1.32 V and 85 C, leaks 0.757 uA (the sixteen ``dfrbpq_1`` 318 nA, the eight
       clock-tree ``buf_4`` 168 nA); with the macro's 0.111 uA the IP drew about 0.87 uA against 0.5 uA.
     - high
     - ``marxo_pwr`` in the macro feeds the logic from a switched supply VDDL: a PMOS header off in power-down
       (40 um by 0.3 um, 16.7 to 18 nA off at ff_hot, 67 to 154 ohm on), an NMOS holding VDDL at VSS, and
       10 pF of MOS decoupling for the logic's 2.5 mA edge peaks.
     - ``pd`` holds the macro, the logic typed out as transistors from the routed netlist at build time
       (``flow/logic_spice.py``) on VDDL as wired, and the load; it prints the macro's and the logic's shares and
       their sum (``ipd``), the logic's share held by project row ``ipd_logic``.
     - in CI: ``ipd`` 0.137 uA at ff_hot, of it 0.100 uA the macro and 2.1e-5 uA the logic, whose supply
       sits at 11.6 uV (run K, the ``.ci/run`` of ea18594, in the README)
   * - N7
     - The logic's only clear was EN low: with EN high while VDD rises its flip-flops start in any state, and in
       Icarus with EDGES = 16 CLKOK and the count stayed unknown after 43 CLKRAW edges.
     - high
     - ``marxo_pwr`` gives the logic a clear ENL that rises 13 to 21 us after EN or VDD rises, once VDDL is up,
       and two NMOS hold CLK and CLKOK low while it is low. Repairs after the review below: ENL is
       NOR(ENB, clr), rhigh resistors hold CLK and CLKOK at zero supply, and a drop of VDD restarts the clear.
     - ``logic_bench``'s power-up case (EN high from time 0, every flip-flop unknown: any unknown output or CLK
       edge before the (EDGES + 2)th CLKRAW edge fails; with the clear left out it fails). ``powerup`` ramps VDD
       from 0 in 10 us and in 1 us with EN high, then steps EN low and high, on the macro and the logic as
       transistors: project rows ``powerup_clk``, ``powerup_clkok`` and ``powerup_clear``.
     - the logic's case in CI (no failure); the ``powerup`` rows are open in ``signoff/pending``: ngspice
       stops their transient at some corners where a trigger switches, and every row holds where it runs
       through (``notes/powerup-options-after-reset.md``)
   * - N8
     - The model's enable kicked the crystal about twice as hard as the transistors: 32.3 against 17.3 nA of
       motional current 5 us after EN at tt, at the same growth rate, so its start-up came about 60 us early.
     - medium
     - The model's clamp is an EKV NMOS released through its RC and its pump the EKV current of a source
       follower, both fitted to transistor runs; the divider's time constant is fitted to XG's rise in the
       transistors' own kick run (``notes/model-enable-kick.md``).
     - Project row ``model_kick``: the model's motional current 20 us after EN from 1 nA within 25% of the
       extracted transistors' at every corner (``model``).
     - in CI: ``model_kick`` -5.8% at tt, -15.4% at ss_cold the worst (run K)

Review of the re-enable circuit
-------------------------------

The clamp release and the re-enable pump (N4) add a timed block to the gate bias, so they had a review of their
own. It was held on the circuit's first cut, before it landed, by a reader with no part in it, who got the
requirements and the changed plan and ran every case below on the schematic at the corner named, with the
crystal at 0.70 mA, the lowest running current that ``osc`` finds.

.. list-table::
   :header-rows: 1
   :widths: 30 12 40 18

   * - Case
     - Corners
     - Result
     - Verdict
   * - EN high again 8 us after it fell, four phases
     - tt, ff_hot, ff at 1.32 V -40 C with high-end resistors
     - XG -0.022 to -0.051 V at its lowest and at most 0.10 V above VDD after EN rises; T1's drain-gate
       voltage 1.37 V at most; the pump's window 0.86 to 1.51 us
     - sound
   * - Cold start: EN rises from the power-down state with the crystal at 1 nA
     - ss_cold, ff_hot
     - the clamp lets go after 0.46 to 1.13 us and the window closes after 1.27 to 1.74 us; XG rises to
       node1 without overshoot
     - sound
   * - EN low for 1 ns to 1 us while running
     - ss_cold, ff_hot, fs at 1.08 V -40 C
     - from 2 ns on the window resets and the pump rearms; XG stays above -0.071 V
     - sound
   * - EN falls at four phases, buffer input and XS
     - tt, ff_hot
     - buffer input -0.184 V at its lowest in power-down; XS 0.356 to 0.971 V after EN rises
     - sound
   * - Settled power-down current, negative resistance, tail headroom
     - ff_hot; the four corners; ss_cold
     - 0.113 uA in all (0.073 uA the macro); rn 170.9 ohm at its least; tail V_DS 0.214 V
     - sound
   * - The ``reen`` bench itself
     - tt, ff_hot
     - its drain-gate and gate-source figures began 0.5 us after the kicked start, so they read the start's
       transient (the gate-source figure was the same at every phase), and it read neither XG's top nor the
       buffer input after EN rose
     - fault: fixed in the bench, which now lets the start settle for 3 us, takes every figure from EN's fall
       on and holds XG's top and the buffer input with rows of their own (``reen_xg_top``,
       ``reen_bufin_bottom``, ``reen_bufin_top``)

The review did not run ``osc`` on the new cells, the sf and fs crossings at 1.32 V and 85 C, or ``reen`` at
1 mA; ``make crossings`` and CI run those. After the review the window's charger was widened from 0.15 um to
0.3 um to be drawn (``notes/re-enable-during-ring-down.md``), which halves the window.

Review of the logic's supply and clear
--------------------------------------

The switched supply and the clear (N6, N7) change the architecture, so they had a review of their own, by a
reader with no part in them, who got the requirements and the changed plan. It was held on the first cut of
``marxo_pwr`` in the schematic, while that cut was being drawn and its benches written, not before. Every case
ran by hand in ngspice on the schematic, several with 1 pF on VDDL and 60 fF on ENL in place of the logic (the
decks said so), others with the routed logic as transistors.

.. list-table::
   :header-rows: 1
   :widths: 5 40 10 30 15

   * - #
     - Failing case
     - Severity
     - Fix
     - Status
   * - P1
     - VDD lost for a short time with EN high (to 0 V in 1 us, off 10 us, back in 1 us, EN on VDD through
       1 kohm): the slow node still held 0.51 to 0.56 V when VDD returned, above the Schmitt trigger's falling
       threshold (0.439 V at 1.2 V), so the clear never rose and ENL stayed high while VDDL had fallen to
       microvolts; at tt 20 us off failed too, 40 us cleared.
     - high
     - A detector in ``marxo_pwr`` holds VDD's peak on a 0.15 pF MIM capacitor through a PMOS diode whose well
       is that node; once VDD falls about a PMOS threshold below it, a PMOS sets a latch powered from the held
       charge, and an NMOS empties the slow node (``notes/pwr-review-repairs.md``).
     - repaired; hand runs on the schematic: VDD to 0 V for 2 or 10 us, or to 0.3 V for 100 us, clears at
       every corner, ENL released 12.6 to 20.3 us after VDD returns; no clear with VDD stepped down by 50 mV
       to 1.03 V. ``powerup`` loses VDD for 10 us after its second release (row ``powerup_brownout``)
   * - P2
     - Slow supply ramps: the delay is an RC from VDD, so on a ramp slower than about 20 us the slow node follows
       VDD and the clear ends far below the supply: on a 1 ms ramp ENL rose at VDD = 0.575 V (tt), 0.650 V
       (ss_cold) and 0.594 V (ff_hot); on a 100 us ramp at 1.066 V (tt).
     - medium
     - Not repaired: a detector on the transistors' thresholds spreads too far over the corners. The datasheet
       asks for a ramp of 10 us or faster with EN high, or EN held low until VDD is within its range.
     - open, in ``signoff/pending`` (``pwr_slow_supply_ramp``) with the figures of the repaired cell
   * - P3
     - ``pd`` could not run: it still placed the macro with its old seven nodes, and the drawn macro did not hold
       ``marxo_pwr`` yet.
     - high
     - ``pd`` and every bench that holds the macro use its new ports; the drawn macro holds ``marxo_pwr``
       (``notes/layout-pwr-band-drc.md``).
     - repaired; ``pd`` in CI
   * - P4
     - EN low for 1 to 5 ns at ss_cold (1 kohm, 1 ns edges) left the slow node at 0.46 to 0.96 V, the clear quiet
       and ENL high: CLKOK stayed high and the count went on across a power-down of the analog blocks; from 7 ns
       on it cleared, and at ff_hot from 1 ns.
     - low
     - ENL is the static NOR of ENB and the slow clear, so it falls with EN for a pulse of any length; from
       6 ns at every corner the pulse also empties the slow node and the full delay follows.
     - repaired; hand runs on the schematic at the four corners (``notes/pwr-review-repairs.md``)

Found sound in the same review, by runs on the schematic: the power-down current with the routed logic as
transistors, EN and CLKRAW low, 41.2 nA at ff_hot for the enable inverters, ``marxo_pwr``, the logic and
the bench's CLKRAW inverter together, VDDL at 11.7 uV; the header
alone 16.7 nA off at ff_hot; EN-low pulses of 1 to 50 ns either clear the logic or leave VDDL at 0.979 V or more
(ss_cold); on 10 us ramps ENL rises 15.9 to 22.1 us after VDD reaches 90%; one 0.7 pC edge of 2.5 mA takes VDDL
to 1.271 V at ff_hot and 1.027 V at ss_cold with the capacitors as single devices, 1.243 and 1.004 V with their
channel resistance split into 1 um segments (no row fails, but at ss_cold VDDL dips about 76 mV below the
1.08 V of the slow Liberty); CLK held at 3.3 mV or less on a 1 ms ramp up to VDD = 0.575 V. By reading alone:
the clock gate needs no clear of its own, and ENL's release reaches the count only through the two-flop
synchroniser, so the count starts from zero. The review did not run ``osc``, ``reen``, ``model``, the logic's
benches or the flow, mismatch, or ss_hot in its pulse and ramp cases; two long runs of the routed logic through a
loss of VDD ended at their time limit without a figure. With the logic as transistors ngspice stopped at ENL's
rise under gear and under trap at a 5 ns step, and ran through under trap at 2 ns or with 1 pF on ENL.

While the faults were repaired, a case beyond the review showed up: with EN high at ff_hot the slow node settled
27 mV above the trigger's rising threshold, where the trigger drew about 10 uA and more leakage would have held
the clear for good (Cs's gate leakage against the stack's nanoamperes). The stack was shortened from 40 to 30 um
and a weak PMOS holds the node at the rail once the clear is released, which moved the delay from 17 to 27 us to
13 to 21 us (``notes/pwr-review-repairs.md``). The repaired cell was not reviewed again.
