==============================================================================
elementring design notes
==============================================================================

Each note records a failure met while designing a block, its cause and its
fix. Figures are from the schematic at the typical corner unless a corner is
named.

1 Oscillator (ring_element, coil_pi, osc_ring)
==============================================================================

1.1 Trailing comment stopped ngspice
   A ``* wire load`` comment at the end of a capacitor line gave "unknown
   parameter (*)", because ngspice takes ``*`` as a comment only at the start
   of a line. Comments now sit on the line above the device.

1.2 Varactor pins in the wrong order
   The C-V bench read 100 uA of gate current, because the varactor was written
   with its gate and drain exchanged. The instance is now ``x sd g sd vss``.

1.3 Common-mode resonance on the second harmonic
   With all the fixed capacitance across the tank the swing reached 1.03 V
   single-ended and the tank nodes fell to 0.87 V, because the common-mode
   resonance sat at 4.8 GHz. Splitting the fixed capacitance between vss and
   the differential path moved it to 3.72 GHz.

1.4 Tail bias still settling after 30 ns
   An nfet enable switch in the mirror's gate path sat near threshold at 1.1 V,
   and a pfet version starved as ib collapsed. The enable is now a series
   switch under the tail, with an always-on replica under the diode.

1.5 Start-up gain of 1.9
   With the pair at l = 0.15 um its output resistance (1.45 kohm) loaded the
   tank. At w = 80, l = 0.25 um the small-signal gain gm |Z| cos 45 is 3.77.

1.6 Fine range of 52 to 57 MHz
   The first varactor gave about 70 MHz/V. Two slices, one gated by the tank
   and one coupled through 0.8 pF and biased at 4/7 vdd, give 121 to
   135 MHz/V.

1.7 Uneven oscillator gain
   With the coupled slice too weak and biased at 1.08 V the gain ran from 129
   to 166 MHz/V. A larger slice biased at 1.03 V keeps it within +-6 %.

1.8 Control sweep that did nothing
   A ``.control`` vector literal ``[a b c]`` silently left vctrl unchanged.
   The sweep values are now computed inside the loop.

1.9 Measures lost between analyses
   meas vectors disappear when the next tran opens a new plot, so the mode
   bench's figures errored. The values are carried in ``set`` variables.

1.10 Waveform columns misread
   Without ``wr_singlescale``, wrdata writes time and value pairs, and a
   differential signal was read as a common-mode one. Every bench sets it.

2 Output buffer, dividers and order detector
==============================================================================

2.1 Inverter chain short of full swing
   The first chain (0.5/1 um self-biased inverter, fan-out 12) never reached
   the rails at 2.4 GHz. The stages are now tapered with a p/n ratio of
   about 2.5.

2.2 CML output 45 ps late
   1.8 kohm drove a 100 fF coupling capacitor, its bottom plate and the
   inverter. The coupling capacitor is now 50 fF with 100 kohm of feedback.

2.3 Slow self-biased inverter
   A 0.5 V peak-to-peak CML swing delivered only +-0.28 V to the inverter,
   which took 66 to 90 ps to switch. The CML stage now swings 1.0 V peak to
   peak (2 kohm at 0.5 mA).

2.4 Delay mismatch of 2.2 ps sigma
   Small single-ended stages after the first inverter set the mismatch. With
   2.4/6 and 3/6.8 um stages and stronger keepers it is 1.45 ps sigma, still
   above the 0.8 ps that the spacing budget allows (listed as pending).

2.5 Order bench misread the wanted mode
   A sine with a phase offset starts away from its mean, and the coupling
   capacitors took 5 ns to settle. The lag is now set by a start delay.

2.6 Divider replica 10 % heavy
   In div_load the input-stage pfet was tied to vdd, where in the divider its
   terminals float or sit low. Its source and drain are now on vss, and the
   tap skew is within 0.21 ps.

2.7 Divider measures past the end of the run
   The divider's start phase varies and div3's output period is 10 ns. The
   run is longer and earlier edges are measured.

2.8 Wrong port list for dfrtp_1
   The kit cell has eight ports in the order CLK D RESET_B VGND VNB VPB VPWR Q.

2.9 Twelve simulators at once
   ``signoff sim --samples 12`` starts a run on every core by default. Design
   runs use ``-j 2``.

3 Bias, detector, pump and filter
==============================================================================

3.1 Falling branch rose with temperature
   In the Vgs-over-R branch M6 sat in triode, because the PMOS reference gate
   at l = 0.5 um sat near 0.6 V. The reference and output devices are now at
   l = 0.15 um, which puts the gate at 0.88 V.

3.2 Oscillator bias outputs at 123 uA
   The cascode gate bias (0.35 V) left the output mirrors in triode. The
   cascode diode was resized for 0.46 V.

3.3 Up current 3.3 % low at 1.25 V
   The PMOS switch dropped 0.22 V through body effect and pushed the cascode
   into triode. The switches are 40 um with their body on the switch node,
   and the cascode bias is 0.45 V.

3.4 Pump charge of 12 to 30 fC a cycle
   The switch thresholds sit far from mid-rail, so the effective down pulse
   was about 40 ps shorter than drawn, and it moved with the up/upb skew.
   inv_4 drivers and a 0.42/0.3 um pass gate, chosen by sweep, leave
   +-24 ps at the corners. A cross-coupled keeper made it worse and was
   removed.

3.5 Hold switch open at ss, -40 C
   Standard-threshold devices at mid-rail left 133 mV after 1 us with 1.71 V
   of gate drive. The switch uses low-threshold devices with the well taken
   from hold or holdb.

3.6 Cold settling run at the corner temperature
   ``reset`` reapplies ``.temp`` after ``option temp``. The temperature is set
   after the reset, and runs that need it are not reset between.

4 Loop
==============================================================================

4.1 Loop gain taken 2 pi too high
   The filter sizing in elementring.loopfilter took the detector's gain as
   Icp instead of Icp / 2 pi. The first filter (400 uA, R1 2 kohm, C1 160 pF)
   therefore crossed near 0.7 MHz, and the settling run took 1.4 us to bring
   a 0.5 ns error within 10 ps. A known-answer test of the loop gain now
   guards the formula. With the varactors' 1.3 to 2.6 pF on vctrl, 55 degrees
   needs a large C2, so the pump was raised to 1.6 mA and the filter resized
   (R1 2.95 kohm, C1 170 pF, C2 1.18 pF, R3 335 ohm, C3 0.5 pF).

4.2 Pump switches not fully driven
   With the pump's switches four times wider, the dfrtp_1 outputs rose in
   0.4 ns under the drivers' load, and upb reached only 0.93 V before the
   0.3 ns reset pulse ended. The settling run then locked with a static
   error of 125 ps. The detector now uses dfrtp_4, inv_2 and inv_12 drivers
   and 1.26 um pass gates; the net charge at zero phase error is 41 fC a
   cycle (25 ps) at tt, from design bench pump_pfd.

4.3 Repeated time points in the waveforms
   ngspice can write a breakpoint twice at the same time, which the
   measurements rejected as time that does not increase. The waveform reader
   keeps the later of two rows with equal time and still rejects time that
   runs backwards.

4.4 Whole transistor loop too long for the bench limit
   On one core the whole transistor loop (about 600 transistors at 8.3 ps
   steps) ran more than 31 minutes for 0.73 us, over the 25 minutes allowed
   a corner. The loop bench therefore takes the two-run route in sign-off:
   a settling run with the oscillator and divider fitted to the oscillator
   bench at the corner, and ten reference cycles on transistors started in
   lock. The whole transistor run stays as ``make loop``.

4.5 Pump wake-up pulled vctrl down by 0.4 V
   In the first transistor run started in lock, vctrl fell from 0.94 V to
   0.58 V 43 ns after the pump was enabled. The pump's enable grounded its
   mirror reference, and on enable 50 uA had to charge about 3 pF of mirror
   gates while the cascode biases, derived from the same reference, came up
   late. The dn mirror overshot to 2.3 mA and dragged the dump node and then
   vctrl down (design bench pump_dump). The pump's enable now follows the
   bias, and cp_en gates the detector's inputs with two and2 cells in
   pll_top, so an open loop leaves both currents on the dump node.

4.6 Band walk failed at ff
   The band search of the loop bench clipped its first guess to band 0 when
   band 3 already lay above 2.4 GHz, then walked one band a step and gave up
   after three. The guess now comes from a line through three bands, and the
   walk steps by the estimated number of bands, four steps at most.

4.7 Oscillator bench over its time limit in sign-off
   The 48 oscillator runs of one corner took more than 20 minutes with three
   corners and three loops sharing eight cores. The bench's limit is now
   60 minutes.

4.8 A goal on a figure that no row judges
   The sign-off command runs only the benches that rows use, and its goals
   see only the rows' figures, so a goal on cp_ir_dev_pct found no figure
   and failed the run. The loop bench now runs ``benches/bias.sp`` itself,
   and the figure is judged by the project's own row icp_r_temperature.

4.9 Reversed mode at ff (open)
   In a trial of the loop bench at ff the ring, started in the wanted mode,
   ran at 2.22 GHz in band 3 at vctrl 1.25 V against 2.41 GHz at 0.85 V,
   which is the reversed mode's frequency. At ff the bias gives 119 uA to
   each element, so the tails carry about 3 mA and the swing grows. The band
   walk then found no band and the bench failed. The oscillator runs do not
   yet check the mode, and the fix (the mode seed and a check of the phase
   order in every oscillator run) is listed as open.
