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
     - model.bandwidth_mhz and model.phase_margin_deg: pending, the model is
       not built. The transistor loop carries the real varactor load.
   * - R2
     - Landing up to a band step off moves Kvco by 20 % and the crossover to
       2.6 MHz.
     - high
     - Bandwidth taken as the open-loop unity-gain frequency; Kvco held
       within +-6 % over 0.45 to 1.25 V by the two-slice varactor.
     - model bench at both ends of the landing window: pending.
   * - R3
     - The divider's input on out0 alone makes out0 2.2 to 3.3 ps late.
     - high
     - Every buffer has an equal tap; tap0 drives div24 and taps 1 to 7 drive
       div_load, its input replica.
     - ``loop`` at tt, locked transistor outputs at T/50: worst adjacent
       spacing error 0.63 degree, out0 0.63 degree late (0.7 ps, against
       2.2 to 3.3 ps without the taps). Design bench div_tran: tap1 - tap0 of
       -0.06 and +0.21 ps. phases.spacing_err_deg at T/200: pending.
   * - R4
     - The reversed mode sustains itself and locks at ff in the top bands.
     - high
     - order_det samples out2 on out0; the sequencer restarts a reversed
       ring.
     - order_det decides both modes with 56 ps or more of margin at every
       corner (design bench buf_order); the reversed mode sustains itself at
       every corner (ring_mode), and at ff with the bias's current the ring
       fell into it at vctrl 1.25 V from a wanted-mode start (loop bench
       trial). phases.order_errors, the mode seed and the sequencer: pending.
   * - R5
     - A 3 us loop at 8.3 ps steps exceeds the 30-minute bench limit.
     - high
     - The loop starts from the vco bench's band and vctrl, prints its CPU
       time and its locked vctrl beside the tuned one; over 25 minutes the
       two-run route is used.
     - ``loop`` at tt: 1294 s of CPU on the two-run route, locked vctrl
       7.8 mV below the tuned one. The whole transistor loop took 2498 s for
       its closed run alone, so the two-run route is used. ss and ff:
       pending with lock_corners.
   * - R6
     - 32 monitor conversions at 200 steps a cycle take hours.
     - high
     - Segmented 4+4 ladder, one short deck per conversion.
     - monitor bench: pending, the monitor is not built.
   * - R7
     - A brick-wall jitter estimate hides 3 to 4 dB of peaking.
     - high
     - In-band and oscillator noise budgets tightened.
     - model.jitter_rms_ps: pending.
   * - R8
     - A dead ring or a dropped enable hangs the count handshake.
     - medium
     - Timeouts in the reference domain and a cal_fail state.
     - logic bench: pending, the logic is not built.
   * - R9
     - 1 ps sigma per output fails the spacing row one seed set in twelve.
     - medium
     - 0.8 ps sigma per output, equal crossings.
     - phases.spacing_err_deg under mismatch: pending. The buffer alone gives
       1.45 ps sigma of delay (design bench buf_tran), over the budget.
   * - R10
     - The kit flip-flops' reset pulse is 0.8 ns at ss.
     - medium
     - Pulse budgeted per corner, pump up and down within 2 %.
     - Reset pulse 0.31 / 0.43 / 0.23 ns and mismatch 0.73 / 1.46 / 0.55 %
       at tt / ss / ff (pump_pfd, pump_iv). spur bench: pending.
   * - R11
     - Calibrated cold and warmed to 125 C, vctrl leaves the pump's range.
     - medium
     - Fine range of 4 steps or more, landing within 0.6 step.
     - The fine range is 4.8 steps at tt, ss and ff (ring_bands, ring_ends).
       Crossing runs: pending.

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
     - Logic bench with a dead pump: pending, the logic is not built.
   * - S2
     - The varactors put about 2 pF on vctrl, several times C2, and the
       margin falls to about 36 degrees.
     - high
     - Filter resized around the measured load (1.87 pF at the tuned vctrl,
       1.3 to 2.6 pF over the landing window) and the pump raised from
       400 uA to 1.6 mA: 57 degrees or more and 3.2 to 4.5 MHz over Kvco
       +-12 % and Icp R1 +-5 % (elementring.loopfilter, calculation).
     - Fixed in the filter values. The model's bandwidth and margin rows,
       with the load measured at each corner: pending.
   * - S3
     - A restart repeats the same start, so a reversed ring can reverse
       every time.
     - high
     - Seed the wanted mode at each start (a pulse into element 0 and a
       copy a quarter period later into element 2).
     - Restart bench on a ring biased towards reversal: pending, the seed
       and the sequencer are not built.
   * - S4
     - A binary search can reject the band 1 MHz off and end a full step
       away.
     - medium
     - After the search, count the chosen band and its neighbours for 256
       cycles and keep the nearest; the counting error is part of the landing
       window.
     - Logic bench sweeping band offsets: pending.
   * - S5
     - Exchanging paths does not cancel mismatch of the monitor's own input
       legs (about 2 degrees).
     - high
     - Input-leg mismatch in the monitor budget, legs sized for it, monitor
       bench with fixed-seed mismatch.
     - Monitor bench: pending, the monitor is not built.
   * - S6
     - With a beta multiplier alone, a 4.0 MHz loop at 27 C becomes 3.1 MHz
       at -40 C and 5.3 MHz at 125 C.
     - medium
     - ib_cp sums a PTAT beta-multiplier current with a Vgs-over-res_high_po
       current.
     - Fixed. The loop bench runs ``benches/bias.sp`` at each corner and
       prints cp_ir_dev_pct, the worst deviation of Icp R from 0.497 V at the
       corner's temperature and at -40 and 125 C, held to 10 % by the
       project's own row icp_r_temperature in ``signoff/pll.toml``: 1.0, 3.5
       and 0.8 % at tt, ss and ff (design runs); in sign-off ff gives no
       value yet, because the loop bench fails there first.
