==============================================================================
elementring design review
==============================================================================

The plan was reviewed before design by reviewers who had no part in it, and a
second review of the plan followed. Each finding below is a failing case that
was shown by calculation, with its severity, the fix taken and the test or run
that covers it. A finding is closed only when its covering run exists and
passes. Runs named here are sign-off benches (``vco``, ``loop``) or design
benches under ``benches/design/``; figures are from the schematic.

1 First review
==============================================================================

The table below lists the first review's findings.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, state
   * - R1
     - With C1/C2 = 12 and the varactors ignored, the loop crosses at 3.6 MHz
       with 42 degrees after the pump's sampling delay.
     - high
     - Filter sized from the exact impedance with the varactors' measured
       capacitance on vctrl (1.3 to 2.6 pF over the landing window): pump
       1.6 mA, R1 2.95 kohm, C1 170 pF, C2 1.18 pF, R3 335 ohm, C3 0.5 pF.
     - ``model``: 3.74 to 4.10 MHz and 62.2 to 65.9 degrees at both ends of
       the landing window at tt, ss and ff, with the pump resized to 2.0 mA
       (P4). Closed.
   * - R2
     - Landing up to a band step off moves Kvco by 20 % and the crossover to
       2.6 MHz.
     - high
     - Bandwidth taken as the open-loop unity-gain frequency; Kvco held
       within +-6 % over 0.45 to 1.25 V by the two-slice varactor.
     - ``model`` prints both figures at both ends of the window at every
       corner. Closed.
   * - R3
     - The divider's input on out0 alone makes out0 2.2 to 3.3 ps late.
     - high
     - Every buffer has an equal tap; tap0 drives div24 and taps 1 to 7 drive
       div_load, its input replica.
     - ``loop`` at tt, locked transistor outputs at T/50: worst adjacent
       spacing error 0.63 degree, out0 0.63 degree late (0.7 ps, against
       2.2 to 3.3 ps without the taps). Design bench div_tran: tap1 - tap0 of
       -0.06 and +0.21 ps. ``phases`` at T/200 (sign-off run, extracted
       element): 0.037 degree at tt with no mismatch. Closed.
   * - R4
     - The reversed mode sustains itself and locks at ff in the top bands.
     - high
     - order_det samples tap2 on tap0; the sequencer restarts a reversed
       ring from rest at most twice, then reports rev_fail.
     - order_det decides both modes with 56 ps or more of margin at every
       corner (design bench buf_order, on the outputs before the move to the
       taps). The reversal at ff came from the benches' ``.ic`` (L1); from
       rest every ``vco`` point at every corner is wanted. The logic bench's
       reversed cases pass. ``phases``: no order_det error from rest, in the
       established reversed mode or after the restart, at every corner and
       in 10 samples, after order_det became a single-phase flip-flop
       (design notes 11.7). Closed.
   * - R5
     - A 3 us loop at 8.3 ps steps exceeds the 30-minute bench limit.
     - high
     - The loop starts from the vco bench's band and vctrl, prints its CPU
       time and its locked vctrl beside the tuned one; over 25 minutes the
       two-run route is used.
     - ``loop`` on the two-run route at tt, ss and ff: 1087 to 1300 s of
       CPU a corner (1146 to 1304 s in the layout step's sign-off run, on
       the extracted element with its fingers merged), locked vctrl within
       0.9 mV of the tuned one. The whole transistor loop stays a make
       target.
   * - R6
     - 32 monitor conversions at 200 steps a cycle take hours.
     - high
     - Segmented 4+4 ladder, one short deck per conversion.
     - The ladder is 14 coarse and 16 fine steps with two 30-pfet trees.
       The monitor bench keeps one ngspice process a sample, settles each
       average in runs of one Newton step and decides in runs of their own
       from the confirmed preset with the code applied: 127 to 137 runs and
       about 150 simulated ns a sample. The sign-off runs it at tt, ss and ff
       and on five samples: 131 to 176 runs and 345 to 513 CPU-s a run in
       the CI run of the monitor sign-off step, whose whole run took 31
       minutes. A run is still over the 5 CPU-minutes of its budget (pending
       item ci_time). Open in part.
   * - R7
     - A brick-wall jitter estimate hides 3 to 4 dB of peaking.
     - high
     - In-band and oscillator noise budgets tightened.
     - ``model``: 0.49 / 0.57 / 0.78 ps at tt / ss / ff (estimate,
       extracted ring element, sign-off run of the monitor step). The
       pump's reference flicker gives about -103 dBc/Hz at 10 kHz, over the
       -113 dBc/Hz in-band budget, and the PTAT ring bias misses the
       -106 dBc/Hz oscillator budget at tt and ff (design notes 3.19),
       although the total meets 0.85 ps. Open (pending item
       osc_bias_noise).
   * - R8
     - A dead ring or a dropped enable hangs the count handshake.
     - medium
     - Timeouts in the reference domain and a cal_fail state.
     - ``logic``: cases div_dead, div_dies_in_search, no_band_fast,
       no_band_slow and reset_mid_count pass. Closed.
   * - R9
     - 1 ps sigma per output fails the spacing row one seed set in twelve.
     - medium
     - 0.8 ps sigma per output, equal crossings.
     - Buffers resized (L5): 0.474 ps sigma in design bench buf_match after
       the output inverter grew for the slow cold crossing. ``phases``: 0.20
       to 1.45 degrees over 10 samples at tt. Closed.
   * - R10
     - The kit flip-flops' reset pulse is 0.8 ns at ss.
     - medium
     - Pulse budgeted per corner, pump up and down within 2 %.
     - Reset pulse (rstb low at half supply) 0.59 / 0.82 / 0.45 ns at tt /
       ss / ff (design bench pump_pfd on the present detector, whose enable
       nor2 lengthened the 0.31 / 0.43 / 0.23 ns first measured with an
       inverter), mismatch 0.73 / 1.46 / 0.55 % (pump_iv). ``spur``: -62.5
       dBc worst at the corners, -65.3 dBc over 10 samples. Closed.
   * - R11
     - Calibrated cold and warmed to 125 C, vctrl leaves the pump's range.
     - medium
     - Fine range of 4 steps or more, landing within 0.6 step.
     - The fine range is 4.8 steps at tt, ss and ff (ring_bands, ring_ends).
       The crossings were run (``make crossings``, datasheet section 14);
       the drift after calibration is not simulated. Open.

2 Second review
==============================================================================

The second review worked six cases through the plan. The table below gives
each case with the state reached in this design step.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, state
   * - S1
     - A 32-cycle count window cannot see a dead pump within the fine range;
       lock is declared three times in four with no loop.
     - high
     - Lock is declared from the phase error at the detector staying inside a
       small window for many cycles, and lost when it leaves it or when a
       running divider-minus-reference count moves.
     - ``logic``: dead_pump and dead_pump_close never declare lock;
       pump_failure_relock raises loss of lock and relocks. Closed.
   * - S2
     - The varactors put about 2 pF on vctrl, several times C2, and the
       margin falls to about 36 degrees.
     - high
     - Filter resized around the measured load (1.87 pF at the tuned vctrl,
       1.3 to 2.6 pF over the landing window) and the pump raised from
       400 uA to 1.6 mA: 57 degrees or more and 3.2 to 4.5 MHz over Kvco
       +-12 % and Icp R1 +-5 % (elementring.loopfilter, calculation).
     - Fixed in the filter values, then P4. ``model``: bandwidth 3.60 to
       4.01 MHz and margin 61.0 degrees or more with the load measured at
       each corner. Closed.
   * - S3
     - A restart repeats the same start, so a reversed ring can reverse
       every time.
     - high
     - Seed the wanted mode at each start (a pulse into element 0 and a
       copy a quarter period later into element 2).
     - Superseded by L1 and P5: no seed; the ring starts from rest, and the
       sequencer restarts from rest at most twice (logic cases
       reversed_once, reversed_always). ``phases``: the restart after an
       established reversed mode came up wanted at every corner and in
       every sample. Closed.
   * - S4
     - A binary search can reject the band 1 MHz off and end a full step
       away.
     - medium
     - After the search, count the chosen band and its neighbours for 256
       cycles and keep the nearest; the counting error is part of the landing
       window.
     - ``logic``: band_offset_020 to 080 keep the nearest band. Closed.
   * - S5
     - Exchanging paths does not cancel mismatch of the monitor's own input
       legs (about 2 degrees).
     - high
     - Input-leg mismatch in the monitor budget, legs sized for it, monitor
       bench with fixed-seed mismatch.
     - The mux's per-phase devices are one nand2 leg and two transmission
       gates, and the swap is made in the decode, so a phase uses its own
       devices in both reads. The legs and gates grew for their own
       mismatch: ``mon_legs``, 0.416 degree sigma of pair error over 6
       samples at tt (0.62 before), still over the legs' share (pending
       item mon_mux). ``monitor`` in the sign-off: monitor_error_mismatch met
       with 0.43 to 0.94 degree over five samples at tt (CI run of the
       monitor sign-off step). Open in part.
   * - S6
     - With a beta multiplier alone, a 4.0 MHz loop at 27 C becomes 3.1 MHz
       at -40 C and 5.3 MHz at 125 C.
     - medium
     - ib_cp sums a PTAT beta-multiplier current with a Vgs-over-res_high_po
       current.
     - Fixed. The loop bench runs ``benches/bias.sp`` at each corner and
       prints cp_ir_dev_pct, the worst deviation of Icp R from 0.497 V at the
       corner's temperature and at -40 and 125 C, held to 10 % by the
       project's own row icp_r_temperature in ``signoff/pll.toml``, with
       the design value now 0.995 V for the 2.0 mA pump: 0.94, 3.23 and
       0.42 % at tt, ss and ff (``loop``).

3 Review of the first loop
==============================================================================

The first transistor loop was reviewed by reading its netlists, benches and
measurement code, by a whole sign-off run and by a few single-block runs. The
table below gives each finding with the state reached in this design step.
Figures are from the schematic; runs are sign-off benches (``vco``, ``model``,
``loop``, ``logic``) or design benches under ``benches/design/``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, state
   * - L1
     - The ring is bistable; the benches' ``.ic`` kick, even in k, let the
       reversed mode win at ff.
     - high
     - Every bench starts the ring from rest through osc_en and the bias;
       the element keeps a wanted-to-reversed gain ratio of 1.2 or more with
       no gate resistor; order_det and the restart from rest stay as guards.
     - ``ring_gain``: ratio 1.25 to 1.72 at tt, ss and ff, bands 0 and 15,
       both vctrl ends. ``vco``: every point at every corner started from
       rest in the wanted mode (each element 45 degrees late); a reversed
       point fails the bench. ``phases``: no reversed start from rest or
       after a restart from an established reversed mode at tt, ss, ff and
       in 10 samples at tt (rows mode_start and mode_start_mismatch met).
   * - L2
     - cp_en gated the detector's clocks, so a lone high Q froze the pump on
       through the band search.
     - high
     - cp_en holds both flip-flops of the pfd in reset; the and2 gates are
       gone.
     - ``pump_open``: with the loop opened while up is high, up stays below
       1 mV and 5 to 10 fC reaches cpo over three cycles (the pump's own
       capacitance following cpo). Closed.
   * - L3
     - vmid from a 30 kohm divider settles C1 in 29 us.
     - high
     - Cell vmid_buf (class-AB follower, 0.54 mA source and 0.27 mA sink at
       0.2 V off), hold switch on C1, hold engaged from reset.
     - ``pump_lf``: cpo, C1 and vctrl within 5 mV of vmid 0.52 to 1.12 us
       after a rail. The model's cold start uses the measured settling.
       Closed.
   * - L4
     - order_det loaded out0 and out2 alone.
     - medium
     - order_det on tap0 and tap2; three equal dummies put a clock or data
       pin on every other tap.
     - ``phases``: spacing within 0.04 degree at every output at tt with no
       mismatch, 0.08 degree at ss. order_det became a true single-phase
       flip-flop with an equal gate load on its data pin. Closed.
   * - L5
     - Buffer delay mismatch 1.45 ps sigma against 0.8 ps.
     - high
     - First inverters four times and second inverters twice their area;
       a pfet beside the tail-gate enable switch.
     - ``buf_match``: 0.474 ps sigma (10 samples, tt). ``phases``: worst
       spacing error 0.20 to 1.45 degrees over 10 samples at tt (row
       spacing_mismatch met). Closed.
   * - L6
     - Ring gate oxides near 2.4 V at ff.
     - medium
     - Off bank plates lifted to 3/7 vdd from the element's own divider.
     - Own row device_voltage (``vco.device_v_max``, 1.98 V): 2.09 V at ff
       on the gated varactor until the ring tails took the bias's PTAT core
       current; now 1.85 / 1.77 / 1.93 V at tt / ss / ff. At the crossing
       of fast process, 125 C and 1.71 V it reads 1.92 V (``make
       crossings``). Fast process at 125 C and 1.89 V is not one of the
       specification's crossings; an earlier run read about 2.18 V there.
       Closed for the specification's corners and crossings.
   * - L7
     - Pump up/down mismatch never simulated; follower tails too small.
     - medium
     - Reference devices of twice the gate area, 200 uA follower tails,
       make-before-break switch drive.
     - ``pump_lock`` after the pump's mend at the slow cold crossing: 7.6 /
       29.2 / -4.7 fC a cycle at 0.85 V and 42.6 / 63.4 / 32.4 fC at 0.45 V
       at tt / ss / ff (open, pending item pump_net_charge). ``spur``:
       -65.3 dBc worst over 10 samples at tt (own row ref_spur_mismatch,
       -40 dBc), but the static offset spans -77.2 to +33.1 ps over the
       samples (pending item lock_offset_mismatch).
   * - L8
     - The two-run route's evidence gated nothing, and its lock figure
       measured the bench's own start.
     - high
     - Rows lock_count_min, lock_count_max and lock_sign; the transistor run
       starts from the waveform's own reference crossing with the
       oscillator tuned to 0.1 MHz; the sign is judged against the drift
       with the pump held off.
     - ``loop``: 24 cycles in every reference cycle and correction sign 1
       at tt, ss and ff. The lock error counts from the measured crossing:
       20.3 / 47.0 / 15.0 ps at tt / ss / ff in the sign-off run of the
       monitor step, after the pump's mend at the slow cold crossing (row
       lock_corners met). Closed.
   * - L9
     - The band overlap assumed a rising code.
     - medium
     - measure.band_figures refuses a code whose bands do not rise.
     - tests/test_measure.py, both orders and a gap. Closed.
   * - L10
     - Tests that could not fail.
     - medium
     - Known-answer tests for the filter's delay and margin, the cycle
       count, the measure reader and the tuning walk.
     - tests/test_loopfilter.py, test_measure.py, test_spice.py,
       test_vco.py; each was checked against planted slips. The margin's
       wrap at -180 degrees, found this way, is fixed. Closed.
   * - L11
     - Figures that no run made; the pending list printed once.
     - medium
     - Every figure names its run; ``make test`` prints the list before and
       after through two targets.
     - README and datasheet. Closed.
   * - L12
     - The oscillator was written three times.
     - medium
     - levels/oscillator.spice (ring, buffers, equal tap loads, order_det),
       used by pll_top and by the vco, model, noise and loop benches.
     - Closed.

4 Review of the revised plan
==============================================================================

The plan revised after the first loop was reviewed once more by reading and
calculation. The table below gives the state of each finding.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, state
   * - P1
     - Extraction lowers the range by a few percent.
     - high
     - Bands re-centred on the extracted element in the layout step.
     - The extracted element ran about 2 % below the schematic with its
       estimated wire loads (2.075 to 2.477 GHz at ss, 2.264 to 2.692 GHz
       at ff). The cross capacitors went from 9.3 to 9.0 um, which centres
       the range between the two. ``vco`` (extracted, sign-off run): 2.194
       to 2.630 GHz at tt, 2.100 to 2.521 GHz at ss, 2.292 to 2.738 GHz at
       ff, least overlap 72 MHz; freq_low, freq_high and band_overlap met
       at every corner. The plan's 2.55 GHz at ss and
       2.25 GHz at ff are not both reachable with this bank's span (the
       ratio of the slow corner's top to the fast corner's bottom is 1.10,
       against 1.13 for both). Kvco 127 to 130 MHz/V; the model's margin
       and bandwidth are met with it, so Icp R1 was not resized.
   * - P2
     - The monitor bench cannot fit its CPU budget as planned.
     - high
     - Time one conversion first.
     - One 3 ns decision deck took 9.6 s of CPU and 5.3 s to read the
       netlist, about 3 s a simulated ns in a running process, and a 2 ns
       run of the whole bench deck 7.4 s. The bench took about 25
       CPU-minutes a sample at first and 10 to 18 after the cut of design
       notes 12.15 to 12.18, on a slower machine. In the sign-off run of the
       monitor sign-off step a run took 345 to 513 CPU-s, still over the 5
       minutes of the plan, and the whole run 31 minutes and 3.77
       CPU-hours (pending item ci_time). Open in part.
   * - P3
     - The C1 precharge was missing from the cold-start budget.
     - medium
     - Hold engaged from reset, vmid_buf, first count 1.6 us after reset.
     - ``model``: cold start 17.8 / 14.1 / 15.1 us at tt / ss / ff with the
       measured hold settling; ``logic`` sweeps the band offset. Closed.
   * - P4
     - Margin near 55 degrees at ss with the first filter.
     - medium
     - Icp 2.0 mA, R1 2.36 kohm, C1 212 pF, C2 1.0 pF; R1 later 2.83 kohm
       for the pump's gain in lock (G1).
     - ``model`` on the gain in lock, runs of the pump step: 59.4 to 65.5
       degrees over the landing window at every corner. Closed.
   * - P5
     - Mode margin at ff and repeated restarts.
     - medium
     - No seed and no large lag; the restart drops osc_en for 40 ns.
     - ``ring_gain`` and ``element`` ratios (1.26 or more, extracted); the
       logic bench's reversed cases; ``phases``: the restart after an
       established reversed mode came up wanted at every corner and in
       every sample. Closed.

5 Review of the built loop
==============================================================================

The loop as landed after the drawn element was reviewed once more, with a
whole sign-off run, the pump's charge against phase error and an event model
fitted to the loop bench's step. The table below gives the state of each
finding.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, state
   * - G1
     - The pump's gain in lock is about two thirds of the DC current that
       the bandwidth rows used.
     - high
     - Detector drive without delay copies; R1 2.83 kohm; the model's
       bandwidth and margin on the measured gain.
     - ``pump`` at every corner: gain 1.30 to 2.08 mA, 0.77 to 0.87 of the
       DC current, so pump_gain_ratio (0.9) is open; pump_gain and
       static_offset_mismatch met. ``model`` on that gain: 3.42 to 4.27 MHz
       and 59.4 degrees or more at the corners, 3.17 to 4.65 MHz and 58.1
       degrees or more at the crossings (``make crossings`` of the monitor
       sign-off step), both on the tuning walk's band (G8). ``spur``
       small_step_agreement against the model. Open in part.
   * - G2
     - The ring's phase order is guarded at start-up only.
     - medium
     - rev watched in every state after the run check.
     - Built: the sequencer watches rev in every state from the settle step
       on, restarts the ring and searches again, and rev stands in STATUS.
       ``logic`` cases "reversed during the search", "reversed in lock",
       "reversal beyond the restart count", "reading while unlocked" and
       "reversal during a reading" pass. ``band_switch`` at every corner: 15
       switches of the running ring's bank, 0 order errors and rev low at
       tt, ss and ff (own row band_switch_order). Closed.
   * - G3
     - The monitor reads the taps, not the outputs.
     - medium
     - Monitor legs on out0..out7.
     - Built: the legs and mon_load hang on the outputs; ``phases`` and
       ``vco`` at every corner and ``loop`` at ff met their rows with them
       (design notes 12.20). ``monitor`` in the sign-off, judged against
       the output spacings: monitor_error 0.253 / 0.584 / 0.204 degree at tt
       / ss / ff and monitor_error_mismatch 0.43 to 0.94 degree over five
       samples (CI run of the monitor sign-off step); 0.17 to 0.55 degree at
       the four crossings. Closed.
   * - G4
     - The model's landing window is narrower than the band search allows.
     - medium
     - The window follows from the logic: half a band step plus one count
       of the final 256-cycle gate about vmid.
     - ``model``: window 0.683 to 1.012 V at tt (0.738 to 0.957 V before),
       unit test of the gate against band_search.sv. ``logic`` case
       "landing decision" (final counts one count off each way) keeps the
       farther band with vctrl in lock at 0.732 V, inside the window.
       Closed.
   * - G5
     - bias_en is a top pin that the logic does not drive.
     - medium
     - pll_ctrl drives bias_en, or the bias wait counts from it.
     - Built: pll_ctrl drives bias_en from the first reference edge after
       reset, and the bias wait and C1's precharge count from it (and 48
       cycles from the ring seen running). ``logic`` case "bias late" (bias
       ready 1.2 us late) locks at 14.85 us. Closed.
   * - G6
     - Closing the loop at a random phase drives vctrl to the rail.
     - medium
     - Close at phase alignment; own row on the cold start's vctrl range.
     - Built: the align step runs the ring on the neighbour band until inwin
       rises (150 cycles at most, then closed_late), and cp_en leaves a
       falling-edge flop. ``logic`` cases "closing at alignment" (vctrl 0.610
       to 0.848 V) and "closing timeout" pass; ``model`` rows
       closing_vctrl_min and closing_vctrl_max at every corner. No
       transistor run covers the band's return at closing (pending
       closing_band_return). Open in part.
   * - G7
     - A loop that never locks after closing hangs silently in state 7.
     - medium
     - An acquisition limit of 512 reference cycles closed with lock low
       sets acq_fail (STATUS bit 11, sticky) and counts as a loss of lock; a
       failed drift count in CLOSED is a loss of lock, locked or not; the
       settle step waits for a drift count still running (design notes 5.12
       and 5.13).
     - Built: ``logic`` cases "dead pump after closing" (flag and loss of
       lock 512 cycles after closing, the loop reopens, the search runs
       again and the healthy pump locks), "ring stops after closing" with and
       without recalibration (loss of lock from the failed drift count 283
       cycles after div_clk stops; cal_fail after the new search, or the
       limit follows with the loop kept closed), and dead_pump and
       dead_pump_close (flag raised, loop kept closed, flags cleared by the
       command) pass, 34 cases in all. ``model`` at tt, ss and ff:
       acquisition 64 / 73 / 84 cycles (lock at 14.69 / 14.72 / 14.14 us), own
       row acquisition_margin (at least 2) met with 8.00 / 7.01 / 6.10, every
       other row as before the change; unit test of the limit against
       lock_detect.sv. ``flow`` on the changed logic: setup slack 0.286 / 1.349 ns and hold
       slack 0.315 / 0.127 ns at the slow / fast corner, 0 routing and
       antenna violations. The model bench of benches/crossings/crossings.toml
       at the four crossings, outside CI: 64 / 75 / 82 / 64 cycles at
       ss_cold / ff_hot_low / ff_rc_high / ss_rc_low. Closed.
   * - G8
     - The oscillator's gain moves with vctrl, process, temperature and the
       passives, and the model judges bandwidth and margin on the band of
       its tuning walk through four or five points. At ff_rc_high the search
       keeps band 13, which locks near 0.81 V with about 95 MHz/V, so the
       loop crosses at 2.5 to 2.75 MHz, while the model evaluates band 12.
     - high
     - The model to judge the band that the logic keeps, on a tuning curve
       resolved over its landing window; then the loop gain held over every
       corner and crossing by a flatter varactor, a loop-gain calibration in
       the logic, or both.
     - Built in part. The model bench finds the kept band by a cold start
       through the logic, runs it from rest on a grid 0.05 V apart or closer
       over its landing window, decides the band again on that curve, and
       judges bandwidth and margin at every grid point, both ends and the
       lock point; its final cold start must keep the same band. Design
       benches ring_swing and ring_cvslice found the cause: two C-V steps
       0.6 to 0.7 V apart that only the tank swing joins, and the PTAT tail
       current leaves 0.33 to 0.41 V of swing at -40 C with res high. A
       third varactor slice on 5/7 vdd was added and drawn; the gain ratio
       inside a landing window fell from 1.9 to 1.16 or less at every
       corner and crossing (model bench runs of this step, extracted
       element), and ff_rc_high went from 2.58 to 3.52 MHz at its lowest.
       tt, ss and ff cross at 3.29 to 4.01 MHz with 57.5 degrees or more. At
       ss_cold the pump's gain in lock rises from 1.32 to 1.98 mA over the
       window and the loop crosses at up to 5.24 MHz; lowering R1 did not
       bring it under 5 MHz without taking other settings to the lower
       limit (design notes 16.4 to 16.6). The loop-gain calibration is not
       built. Open for ss_cold (pending item bandwidth_ss_cold).

6 Review of the monitor sign-off and kept-band steps
==============================================================================

The landed loop with the monitor in the sign-off was reviewed again from a
clean clone's CI run, and the revised plan once more. The table below gives
the state of each finding.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, state
   * - G9
     - A final count of 0 walked one band up, which can lie within a count
       of the target (0.94 count with ff_hot_low's band step), so div
       slipped too slowly and the loop closed on the timeout.
     - medium
     - A zero count walks one band first; when that walk times out a second
       walk goes two bands away, inward at bands 14 and 15, and only then is
       a late closing flagged. Two bands from the start overshot the window
       by up to 0.86 ns, because inwin arrives three cycles late (design
       notes 5.14 and 5.15).
     - ``logic`` cases "closing zero reading 0" to "7" (kept band 0.9 count
       slow, band step 1.84 counts, div at eight phases): four phases closed
       late before the change, none after, lock by 16.58 us. ``flow`` on the
       changed logic. Closed.
   * - G10
     - The loop's transistor rows were judged on the tuning walk's band, not
       on the band that the logic keeps (band 8 at 0.762 V against band 7 at
       0.954 V at tt, band 4 against band 2 at ff), and the spur bench kept a
       band rule of its own.
     - high
     - One function, kept_point in the model bench, gives the kept band and
       its lock point on that band's resolved curve; the loop bench, ``make
       loop`` and the spur bench take it, print band_kept beside the walk's
       band, and stop if the band they run differs.
     - ``loop`` and ``spur`` at tt, ss and ff print band_kept equal to the
       band run, with every lock row met there (design notes 10.11 and
       16.11); ``make loop CORNER=tt`` on band 7 locks to 25.3 ps. The spur
       bench's mismatch samples keep its own band rule (pending item
       spur_samples_band). Closed for the corners.
   * - G11
     - Gate oxide over 1.98 V at fast process, 125 C and 1.89 V.
     - high
     - Swing limit or vctrl kept out of the range where the stress arises.
     - Not built.
   * - G12
     - Monitor legs grown for matching break duty cycle and power.
     - high
     - Legs sized with the output inverter in its real load.
     - Not built (pending item mon_mux).
   * - G13
     - A second trim pass undoes the first, and a dropped reading is applied
       again.
     - high
     - Passes add to the codes held and proceed only on a good reading.
     - Not built (the trim is not built).
   * - G14
     - The gated varactor's stress follows vctrl down to 0 V, and a lost
       reference drives it there.
     - high
     - Floor on vctrl or MIM coupling; a watchdog in the divider's domain.
     - Not built.
   * - G15
     - The pump's tolerances and the static-error budget do not close.
     - medium
     - Pump gain within 5 % of its current; static error as measured terms.
     - Not built (pending items pll:spec:pump_gain_ratio,
       pump_net_charge).
   * - G16
     - A transistor proof of the trim does not fit the CPU budget.
     - medium
     - The trim proved in parts in CI; run time cut to 3.0 CPU-hours.
     - Cuts made (design notes 15.6 to 15.9, 16.9); the trim is not built
       (pending item ci_time).
   * - G17
     - mon_xor's b-side dummy inverter drove an ideal 6 fF capacitor for
       two quad gates.
     - low
     - Two dummy quad gates (3 um lvt) and a 1.5 fF wire load.
     - tests/test_kit_devices.py; ``monitor`` at tt, ss, ff, five samples.
       Closed.
