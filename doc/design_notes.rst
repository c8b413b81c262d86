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
   tank. At w = 80, l = 0.25 um the small-signal gain gm \|Z\| cos 45 is 3.77.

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

1.11 Off bank switches near 2.4 V
   With the lift inverters on vdd, an off bit's plates sat at vdd and
   carried most of the tank swing, which the first loop's review put at
   about 2.4 V gate-drain on the off switch at ff. The lift inverters' pfets
   now sit on vmid (3/7 vdd, from the element's own bias divider, with their
   n-well on vmid), so the off plates swing about vmid (0.25 to 1.35 V at
   ff, band 15, 0.45 V). The worst bank switch at ff is now an on switch,
   1.93 V from its gate at vdd to plates a little below 0 V.

1.12 Saved node names are the wrdata column names
   The vco bench saved bare node names (xosc.ph0) and then looked for
   v(xosc.ph0), which wrdata does not write; the analysis stopped with a
   KeyError. The columns are now read by the saved names.

1.13 No "stop at" in ngspice
   A pause at a computed time written as ``stop at`` gave "Syntax error
   parsing breakpoint specification", and the run went on to its end. The
   bench clears the first condition with ``delete all`` and sets ``stop when
   time > $&finish`` before ``resume``.

1.14 Start from rest is slow and costs most of the CPU
   Without a seed the ring grows from rounding alone, about 36 e-foldings,
   so ph0 first swings 0.1 V after 13 ns at tt and 28 ns at ss in band 0. A
   larger maximum step cannot be used for the start alone, because ngspice
   keeps tmax for the whole transient. The bench reads the netlist once for
   all its runs, pauses each run when the ring is running and measures a few
   nanoseconds after that, instead of running every point for a fixed 22 ns.

1.15 Frequency still settling after the start
   After the ring first swings 0.1 V the frequency falls by about 4 MHz in
   the first 2 ns and by 0.3 MHz more over the next 6 ns; the coupled
   varactor slice's gate (41 kohm to vbias with about 1 pF) then moves it
   another 0.1 MHz over 70 ns (tt, band 9, 0.85 V). Band-table points
   therefore read about 1 MHz high, and tuning points wait 9 ns and use ten
   cycles.

1.16 A vctrl step inside a run is no shortcut
   Both vctrl ends are not measured after one start, because by calculation
   a vctrl step couples about a fifth of itself into the coupled slice's
   gate, which recovers with about 41 ns, so the second end would read
   several MHz off. Every point starts from its own operating point.

1.17 Looser tolerances cost more
   reltol of 2e-3 or 3e-3 made the oscillator transient 40 % slower than the
   default, with more iterations for each step. The default is kept, with
   KLU, which saved 25 % on the first 10 ns of a start.

1.18 Gated varactor at 2.09 V at ff
   With the off plates on vmid the bank switches stay below 1.93 V, but the
   gated varactor slice, whose gate is the tank, reaches 2.09 V gate-source
   at ff in band 15 at vctrl 0.45 V, over the 1.98 V ceiling. The ff swing
   (1.40 V differential peak against 1.10 V at tt) comes mostly from the
   bias, whose oscillator currents follow 1/R of res_high_po for a flat Icp
   R and are 19 % higher at ff. Two remedies were run at that point and not
   kept. A 20 um pfet clamp from each tank node to vdd lowered the figure to
   2.08 V (2.04 V with an lvt device), too little for its load on the tank.
   A swing limit of two 4 um lvt pfet detectors whose current, mirrored 1:2,
   is taken from the tail mirror's input held the peak at 2.38 V (1.93 V on
   the varactor), but it also acts at tt and ss, where the peaks sit as far
   above vdd, and the ring then needs about 6 ns more after it starts before
   its frequency is settled, which the vco bench's CPU budget does not
   allow. A ring bias that does not follow 1/R, or a limit referred to a
   fixed level instead of vdd, is still needed.

   Fixed by the bias (note 3.16): the ring tails now take a PTAT current.

1.19 Switched-off bank plates below ground after a band change
   The band_switch bench switches the bank of the running ring 15 times
   (search steps, band 0 to 15 and back three times) with vctrl at vmid.
   The ring kept the wanted mode and rev stayed low at tt, ss and ff, but
   after each switch element 0's bottom plates take tens of ns to reach
   their new DC level, since they are biased through 41 kohm from the lift
   inverters on the element's own divider vmid. A plate just switched off
   still sits near 0 V while it carries the tank swing, so it swings down
   to -0.53 / -0.64 / -0.65 V at ss / tt / ff and forward-biases the off
   switch's junctions for a few ns, and the element's vmid moves between
   0.45 and 1.03 V. The frequency follows the plates. After one switch from
   band 15 to band 0 (make band-drift, extracted element) it is 8.9 / 20.4
   MHz above its final value 2 to 12 ns after the switch at tt / ss, 0.7 /
   2.4 MHz 22 ns after it, and within 0.005 / 0.025 MHz from 170 ns on. The
   search waits 200 ns after each band change, and one count of its gate is
   9.4 MHz, so its counts do not see the drift. The closing's band return
   does (note 5.10).

1.20 Band switch bench read rev before it had settled
   The bench's first switch at 16 ns came before rev's settling after the
   start (the ring starts at 4.3 ns at tt, and rev settles up to 13 ns
   later at ss), so a healthy ring would have counted order errors. The
   first switch is now at 22 ns, and the bench stops with a message when
   the ring starts too late for it. The shared frequency helper also read
   the last edges of the whole run rather than of one window, so the bench
   has a windowed frequency of its own, and its rev-high timer counted a
   time sample twice when the settling time fell exactly on it, which its
   unit test found.

1.21 Oscillator gain bent at -40 C with res high
   Each varactor slice has one steep C-V step: the gated slice where vdd
   less vctrl reaches its threshold (vctrl 1.10 V at tt, 0.975 V at
   ss_cold), the coupled slice where vbias less vctrl does (0.475 V, 0.35 V
   at ss_cold). Nothing tunes between them, and only the tank swing spreads
   each step until the two meet. At tt the 0.53 V swing keeps the gain
   within 5 % over 0.6 to 1.1 V, so the element's "within 6 %" holds only
   near 0.5 V of swing (0.4 V gives 12 %). The ring tails take the PTAT
   current (note 3.16), which goes as temperature over resistance, so at
   -40 C with res high the tails carry 1.75 mA against 2.46 mA at tt and
   the swing falls to 0.33 to 0.41 V. The gain then dips between the steps:
   114 to 183 MHz/V at ff_rc_high against 166 to 197 MHz/V at ff, whose
   small-signal steps are the same and whose swing is 0.58 V, and 123 to
   201 MHz/V at ss_cold. Cold also steepens both steps (about 410 fF/V at
   -40 C against 323 at tt). The bank bits do not touch dC/dvctrl and act
   only through the frequency and the swing (design benches ring_swing and
   ring_cvslice at tt, ss, ff, ff_rc_high and ss_cold, schematic element,
   band 12; the whole element's dC/dvctrl equals the two slices' sum within
   0.7 fF/V). Holding the swing near 0.5 V would keep the gain within about
   9 % (estimate from ring_cvslice), but a tail current that follows 1/R
   cannot rise at ff_rc_high without rising by the same factor at ff, where
   the gated slice already reads 1.970 V against its 1.98 V ceiling.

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

3.7 Detector frozen with the loop open
   cp_en gated the clocks of the pfd flip-flops, so a high Q left at power-
   up or when the loop opened was never cleared. The and2 gates are gone and
   cp_en now holds both flip-flops in reset through the nor2 of the reset
   path. Design bench pump_open (divider stopped, cp_en dropped with up
   high) gives 5 to 10 fC into cpo over the next three reference cycles
   against 6.9 to 9.4 pC while the loop was closed, and up stays below 1 mV.

3.8 Pump charge of 40 fC a cycle in lock at 2.0 mA
   With the pump raised to 2.0 mA the old output stage (inverter on up, pass
   gate on upb) gave -40 fC a cycle at tt with coincident edges (design
   bench pump_lock, 0.85 V). upb fell about 150 ps after up rose, so both
   PMOS switches were off together, psw rose to 1.5 V and the stored charge
   came out as a 2.2 mA burst. Sweeping the pass gate only moved the error
   between -40 and -620 fC. Each pair is now driven make-before-break: a
   buf_2 copy of Q and nand2 or nor2 gates keep the out switch closed while
   the dump switch changes, so psw and nsw no longer float.

3.9 Dump node 37 mV off at 0.45 V
   At low control voltage only the PMOS half of the dump follower works, and
   with its short devices dump sat 37 mV above out. The down current then
   changed when it was steered, and the net charge at 0.45 V was +55 fC. The
   PMOS pair is now 0.5 um long and its loads 1 um, which gives 4 to 11 mV.
   Lengthening the NMOS half as well made the 1.25 V end worse (+24 fC) and
   was undone.

3.10 Net charge still over 20 fC at ss (open)
   After 3.8 and 3.9 the net charge a cycle (design bench pump_lock, last of
   six cycles) is -4, +16 and 0 fC at tt, +33, +44 and +11 fC at ss and -21,
   +5 and -5 fC at ff for vctrl 0.45, 0.85 and 1.25 V. Switch currents
   probed at ss show the PMOS pair steering over 0.76 ns against 0.74 ns for
   the NMOS pair, because up/upb cross near 0.2 V and dn/dnb near 1.5 V, and
   those crossings move differently with the corner. A slower delay copy on
   the down side, a reset pulse shorter by one buffer, and bypass capacitors
   on the mirror and cascode gates each moved the figures by 3 fC or less.
   Note that two netlists that differ only by 0 V current probes in series
   with the switches gave 42 and 50 fC at ss, each unchanged at 1 ps steps
   and reltol 1e-4, so figures of this size carry a numerical spread of
   several fC.

3.11 Hold level from a resistor divider
   vmid came from a 30 kohm divider, so C1 settled in microseconds. vmid_buf
   is a class-AB follower pair biased from level-shift diodes around the
   divider node. It draws 0.14 to 0.23 mW and sources 0.54 mA or more and
   sinks 0.27 mA or more at 0.2 V off its level (design bench pump_vmid). C1
   has its own hold switch. Hold settling of cpo, C1 and vctrl to 5 mV
   (pump_lf) is 0.52 and 0.74 us at tt, 0.82 and 1.12 us at ss and 0.33 and
   0.48 us at ff, from vss and from vdd.

3.12 Divider ratio 1 % low
   With the res_high_po lengths 200 and 178 um the divider gave 0.4646 vdd,
   because the kit's end resistance differs from the estimate. The lower
   resistor is now 179 um, with the enable switch below it, which gives
   0.469 to 0.471 vdd over the corners.

3.13 Hold level drew 19 uA when disabled
   With the divider switched at the top, ref fell to vss while the gate of
   the PMOS follower was pulled to vdd, so the drain of the PMOS level-shift
   diode forward-biased its well, which sits on ref. The divider is now
   switched at the bottom, so ref rises to vdd, and the cell draws under 10
   nA when disabled.

3.14 Filter values printed as garbage
   The first pump_parts bench took R1 from the real part of the cpo
   admittance and read 299 ohm, because R3 to the grounded vctrl lies in
   parallel. 1/R3 is now subtracted. Vectors of an earlier ac run were also
   lost when the next analysis opened a new plot, and are carried in set
   variables.

3.15 Lock window
   lock_det samples each clock on the other's edge delayed by buf_1 and
   dlygate4sd1_1. The window is +-150 to 170 ps at tt, +-210 ps at ss and
   +-130 ps at ff (lockdet_window), narrower than the 0.3 ns delay by the
   flip-flops' setup time. An inwin edge measured with fall=1 caught the
   flip-flops' start-up state; the bench now takes the last edges.

3.16 Gated varactor over 1.98 V at ff from the ring's 1/R bias
   The ring tails mirrored sum. Its current follows 1/R of res_high_po to
   keep the pump's Icp R flat, so at ff (res low, -40 C) each element got
   119.1 uA against 99.5 uA at tt. The gated varactor slice reached 2.0875 V
   in the vco bench (band 15, vctrl 0.45 V) and 2.092 V once settled in a 45
   ns run. The ring tails now mirror a PTAT copy of the beta multiplier's
   core current, taken into its own cascoded 25 uA reference. That current
   falls when cold and rises at 125 C. Per element this gives 99.3 / 108.8 /
   96.4 uA at tt / ss / ff, and the varactor reads 1.9701 V in the vco bench
   at ff and 1.974 V settled. The pump and buffers stay on sum, so Icp R is
   unchanged.

3.17 Fast process at 125 C is not covered (open)
   No corner combines fast devices, low resistors and 125 C. There the PTAT
   ring current is 148.6 uA (109.4 uA from sum before), and a 45 ns run at
   1.89 V, band 15 and vctrl 0.45 V puts 2.181 V on the gated varactor with
   coil Q 12, or 2.088 V with coil Q 10. The present bias gave 2.021 V there
   with Q 12, so that case was already over the ceiling. Any current derived
   from res_high_po is about 16 % high at low resistors, so only an
   amplitude limit referred to a fixed level can hold both temperature ends.

3.18 Hand runs without the bench's .spiceinit read 70 mV high
   A deck copied out of the vco bench's run folder and run by hand gave
   2.043 V on the varactor at ff where the bench gave 1.970 V. The DC
   operating point already differed by 2 mV on the tail mirror. The bench's
   runs carry a .spiceinit with ``set ngbehavior=hsa``, which the hand runs
   lacked. With the same .spiceinit the hand run agrees with the bench,
   apart from the last 4 mV of settling. Hand runs of kit decks must copy
   the bench's .spiceinit.

3.19 Ring bias noise after the PTAT change (open)
   With the ring tails on the bias's PTAT core current (note 3.16) the
   free-running oscillator reads -102.8 / -118.1 / -98.8 dBc/Hz at 1 MHz at
   tt / ss / ff in the sign-off run's noise estimate, against -111.5 /
   -112.6 / -110.6 dBc/Hz before, and the oscillator bias is now the largest
   jitter source at ff (0.58 ps of 0.66 ps). The core's 10 uA, mirrored ten
   times into each tail, carries the weak-inversion pair's noise. Jitter and
   the 1 MHz stretch row are still met, but the plan's -106 dBc/Hz oscillator
   budget is not. An RC on the tail mirrors' gate line is the next step.

3.20 ISF deck without the monitor's load
   The noise estimate's kicked ISF deck wrote its own oscillator
   surroundings, with ib_mon on 1 fF and no monitor load on the taps, where
   every other oscillator bench places the disabled monitor's load and the
   XOR's bias diode on ib_mon. It now uses the same oscillator core. In the
   CI run of this step the free-running oscillator reads -99.9 / -110.7 /
   -96.9 dBc/Hz at 1 MHz at tt / ss / ff, against -105.2 / -110.5 / -97.2
   dBc/Hz in the previous sign-off run, with the oscillator bias group
   taking the change at tt (0.50 ps of jitter against 0.29). That run's
   mon_load carried the grown monitor legs (note 12.19), so part of the move
   may come from the larger tap load; the design runs with the previous legs
   read -99.8 dBc/Hz at tt and -98.4 dBc/Hz at ff. Jitter is 0.65 / 0.57 / 0.80 ps against 1.5 ps (model
   bench, estimate, extracted ring element).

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

4.9 Reversed mode at ff
   In a trial of the loop bench at ff the ring, started in the wanted mode,
   ran at 2.22 GHz in band 3 at vctrl 1.25 V against 2.41 GHz at 0.85 V,
   which is the reversed mode's frequency. At ff the bias gives 119 uA to
   each element, so the tails carry about 3 mA and the swing grows. The band
   walk then found no band and the bench failed. The oscillator runs do not
   yet check the mode, and the fix (the mode seed and a check of the phase
   order in every oscillator run) is listed as open.

   Fixed in the next step: the reversal came from the benches' ``.ic``
   kick (design review, L1). Started from rest, every
   oscillator point at every corner comes up in the wanted mode, and the
   oscillator runs now check the phase order of every point.

4.10 Transistor run aligned by a second deck
   The old route ran a 60 ns open deck to find the divider's phase and then
   the closed deck from time zero, repeating the start. The closed deck now
   stops before closing, reads the reference's own lag (15.1 ps at tt) and
   the last divider edge with meas, moves the reference and the cp_en edge
   with alter, and resumes. The 30 degree step is applied by a second alter
   after ten locked cycles.

4.11 Reference cut while high
   The first version stopped the run at 55 ns, while the reference was high,
   and the alter dropped it to zero with ringing on ref. The stop is now at
   58 ns, and the schedule refuses a stop that meets the reference high.

4.12 Open-loop frequency read during the start
   Read from 30 to 62 ns after osc_en, pll_top's ring seemed 0.12 MHz fast
   at the tuned vctrl, although its last divider cycle was 0.06 MHz fast.
   The start kicks vctrl up by 11 mV through the varactors with the pump
   held off, and the charge takes about 40 ns to spread into C1. The open-
   loop drift is now read from 45 ns only.

4.13 Settling run inaccurate at a 50 ps step
   With a maximum step of 50 ps the behavioural settling run jumped by 1 to
   2 ps between cycles and settled 10 ps away from the 20 ps run. The run
   keeps 20 ps.

4.14 Settling run's set error left a long tail
   From a 0.5 ns error the settling run overshot to -74 ps and then crept
   back by about 0.3 ps a cycle for more than 1 us, because the error
   charges C1 (212 pF) through R1. After 90 cycles it still moved 2.4 ps in
   ten cycles and the bench stopped. The settling run now starts 0.1 ns from
   lock. The 0.5 ns error stays for the whole transistor loop of make loop.

4.15 Transistor run started 0.2 MHz fast
   Even from 0.1 ns, C1 in the settling run sat 1.9 mV above the mean of cpo
   after 60 cycles and was still draining through R1 (about 0.8 uA). With
   the pump held off the filter evened out near C1, so the transistor run's
   ring ran 0.23 MHz fast before closing and the error walked from -37 to
   -48 ps over the ten locked cycles. C1 is now started at the mean of cpo
   over the settling run's last ten cycles, where the settled loop holds it.
   The ring then ran 0.07 MHz slow before closing and the error walked from
   -36 to -44 ps.

4.16 Model twice as fast as the transistors on the 30 degree step
   The model recovered from the step in about 6 reference cycles and the
   transistors in about 15, in both runs: 23 and 24 % of the step at tt, 27
   at ss, 31 and 21 at ff. In one tt run the filter's charge after the first
   stepped cycle of the transistor run rose by 0.96 pC, against 1.75 pC for
   the pump's DC currents over the measured pulse. cpo falls to 0.31 V
   during the pulse and the down current starts about 0.43 ns after the
   divider edge. Adding the pump's DC output range to the model changed
   nothing, because the DC current holds down to 0.2 V. Fixed in note 4.18.

4.17 Static phase error of 36 to 73 ps (open at ss)
   With the pump's net charge cut to 15 to 18 fC at tt and ff, the loop
   still settled with the divider 36 ps (tt), 62 ps (ff) and 73 ps (ss,
   where the net charge is 43 fC) ahead of the reference at vdd/2, against
   the 10 ps budget, and lock_corners failed at ss (75.7 ps) and ff
   (58.7 ps). The divider's output edge is 94 to 116 ps against 18 ps on
   ref. A kit buffer now drives div_clk, and equal buf_2 cells feed both
   detector inputs. A rerun of the ss settling deck with the switch gates
   saved then showed two causes. The down switch turns on about 60 ps before
   the up switch for coincident detector inputs and off about 45 ps before
   it, so the locked cycle's net charge is the difference of two packets of
   about 150 fC and moves with the corner. The detector's input buffer is
   still 19 ps slower on div_clk's buffered edge than on the reference's
   30 ps edge. With the buffers and the PTAT ring bias the loop bench gives
   28.9 / 66.4 / 32.3 ps at tt / ss / ff. At ss the transistor run starts at
   the settling run's -69 ps and walks towards about -48 ps in its ten
   cycles. The pump's switch timing is the next fix.

4.18 Model twice as fast as the transistors after the step
   The model recovered from the 833 ps reference step in about 6 reference
   cycles and both transistor runs in about 15, so model_agreement read 24.3
   % at tt (23.1 % settling run, 24.3 % transistor run). In a rerun of the
   tt settling deck with the pump's inner nodes saved, the current into lf
   during the lone down pulse of the first stepped cycle was about 1.3 mA
   against the 2.0 mA of the DC sweep, and the cycle left 0.99 pC in the
   filter against 1.64 pC in the model. cpo and nsw fall by about 0.45 V
   within 0.9 ns, the cascode gate vcn droops by 85 mV and dnmid falls from
   0.17 to 0.11 V, and the pump's own capacitance on out and nsw is
   discharged with them. A DC sweep holds cpo still and sees none of this,
   which is why adding the pump's DC range to the model changed nothing. The
   later stepped cycles also gave the filter about 60 % of the DC charge of
   their pulses. Fix: the model bench runs pfd, cp, lf and vmid_buf (with
   the detector's kit buffers and lock_det as in pll_top, and the corner's
   varactor load) from lock and measures the charge of lone up and down
   pulses of 0.3, 0.6 and 0.9 ns (0.42, 0.80 and 1.14 pC down at tt). Within
   those widths the Plant's pump current is the slope of that charge against
   the time since the pulse began; beyond them the DC current and its range
   serve. Offline, with the saved runs of the earlier loop bench, the step
   error fell from 24.3 to 3.3 % at tt, 27.3 to 5.9 % at ss and 31.0 to 8.4
   % at ff.

4.19 Small-signal pump gain below the DC current (mended in part, 4.22)
   The first 0.3 ns of a lone pulse delivers 1.4 mA on average at tt, not
   2.0 mA, and the bandwidth and phase margin rows use the DC current. The
   expectation was that a small phase error lengthens a pulse whose current
   is already established. Design bench ``pump_gain`` (schematic pump,
   detector, filter and bias, divider 20 ps early and late around 0.85 V)
   shows otherwise: the charge a cycle moved by 1.26 / 1.15 / 1.11 mA times
   the error at tt / ss / ff, 55 to 65 % of the DC current (1.40 mA at tt
   after the mend of 14.4). With 0 V probes
   on the switches at tt, the up switch passes 2.2 mA on its plateau, but
   the reset edge that moves with the error falls in the make-before-break
   overlap, where the dump switch already carries about half of the current.
   A longer reset pulse (clkdlybuf4s25_1 in its delay) gave 1.22 / 1.10 mA
   and 2 pF on the cascode gates 1.32 mA at tt, so neither is the cause. By
   ``elementring.loopfilter`` with 1.1 to 1.3 mA the unity-gain frequency
   is about 2.0 to 2.6 MHz, under the 3 MHz limit that the model meets with
   the DC current. The mend is a drive whose turn-off overlap is short
   against the pulse, or a pump current raised to match. Notes 4.21 to 4.24
   follow it up.

4.21 Pump bench at a 4 ps step took 12 minutes a corner
   The pump bench runs the detector, pump and filter from lock with each
   skew in its own reference cycle and a locked cycle after it. At a fixed
   4 ps step the two 250 ns runs took 699 CPU-s at tt. A 20 ps step took a
   fifth of that but moved single cycles by up to 3.4 fC, and tightening
   trtol made the small skews noisier. ngspice steps at about a sixth of the
   gap after each pwl corner, so a bench-only source with corners every
   20 ps from 0.35 ns before to 1.2 ns after each reference edge now gives
   about 3 ps steps through the pulses and 50 ps between them. Against the
   4 ps run the charges move by about 1 fC and the slope by 1 %, for 192
   CPU-s a corner. The first sweep also put the wide skews first: the
   -20 ps cycle then read -9.8 fC after a -100 ps cycle and -5.8 fC after
   locked ones, so the small skews now come first.

4.22 Detector drive without the delay copies
   With the pump bench the small-signal gain at tt was 0.91 mA (0.46 of the
   DC current) at 0.62 V and 1.44 mA (0.72) at 1.06 V. While both switches
   of a pair are closed in triode they join out to the 9 pF dump node, and
   the charge that the error puts on C2 leaks into dump. At 0.62 V the NMOS
   pair is deep in triode (0.11 V across it) and ties hardest. The buf_2
   delay copies added about 114 ps of overlap, and the inv_12 and nor2_4
   rises into the switch gates (110 to 150 ps against 40 to 53 ps falls)
   added the rest. Adding 0.5 pF on psw and nsw raised the gain slightly,
   so the node capacitance is not the cause. Attempts, by a helper's decks
   copied from ``pump_gain`` (4 ps step, divider 20 ps early and late, ratio
   at 0.68 / 1.00 V): delay copies shorted, 0.78 / 0.89 at tt, 0.82 / 0.83
   at ss, 0.69 / 0.88 at ff; that plus nor2_8 down gates, 0.70 / 0.85 at tt,
   but dn opened 16 ps before dnb closed, nsw fell from 0.57 to 0.36 V and
   the net charge went to +30 to +109 fC; with inv_16 drivers the same
   float; the committed drive (no delay copies, inv_8 and tied nand2_8 on
   the up side with paired inv_12 drivers, inv_8 and tied nor2_8 on the
   down side), 0.87 / 0.88 at tt; nor2_4 or and2_4 back on a down gate,
   0.77 to 0.80 and -34 to -100 fC. With the committed drive the pump bench
   reads 0.818 / 0.842 at tt, 0.841 / 0.777 at ss and 0.796 / 0.876 at ff
   (0.62 / 1.06 V), short of the 0.9 of the own row pump_gain_ratio. The
   down side still overlaps for about 120 ps at the start of its pulse and
   the up side for about 110 ps at its end, and nsw dips by about 100 mV at
   the end of a down pulse at tt and ff, so that hand-over has little
   margin. The net charge a locked cycle moved to -20.4 / +7.8 fC at tt,
   +7.7 / +26.5 fC at ss and -24.0 / -6.7 fC at ff.

4.23 Landing window narrower than the logic allows
   The model took the landing window as vmid plus or minus 0.6 of a band
   step. The search keeps the nearer of the chosen band and its neighbour by
   two 256-cycle counts, each up to one count (9.4 MHz of the oscillator)
   off, so the kept band can lie half a step plus one count from the target
   (review finding G4). The window now follows from that: 0.683 to 1.012 V
   at tt in place of 0.738 to 0.957 V, and about 0.63 to 1.05 V over the
   corners, so the pump bench measures at 0.62 and 1.06 V.

4.24 Bandwidth under 3 MHz on the gain in lock
   On the pump's measured gain the model bench gave 1.96 MHz at the low end
   of the window and 3.03 MHz at the high end at tt before the drive of
   4.22, and about 3.0 to 3.4 MHz after it, against 3.69 to 3.94 MHz on the
   DC current. R1 is raised from 2.36 to 2.83 kohm, which by
   ``elementring.loopfilter`` with the pump bench's gains and the model
   bench's oscillator gains puts the loop at 3.5 to 4.3 MHz with 59 degrees
   or more at every corner.

4.20 Settling run stopped after the detector buffers went in
   With the kit buffer added after the behavioural divider, the settling run
   at ss and ff started about 0.2 ns from lock instead of 0.1 ns and had not
   settled after 60 cycles (2.35 and 2.95 ps of spread in its last ten
   against 2 ps), so the loop bench stopped there. The buffer adds 70 to
   125 ps over the corners, so the divider is now placed on the reference
   and the buffer's own delay sets the start.

4.25 Loop bench past its limit at ff in CI
   In the first CI run of the pump step the loop bench at ff had not finished
   after its 45 minutes of wall time, so every loop row at ff had no value
   and the run failed. The bench took 2361 to 2390 CPU-s at tt and ss, and
   the machine also ran the whole transistor loop (make loop) for the run's
   first 45 minutes. The limit is now 60 minutes, and nothing else runs
   beside CI.

5 Logic and its bench
==============================================================================

5.1 Neighbour count skipped one count off
   With the band offset 0.2 of a step (case band_offset_020) the search kept
   band 8, 16.1 MHz fast, over band 7, 6.8 MHz slow. The neighbour was
   counted only when the chosen band's 256-cycle count was more than one
   count off, but the band step near 2.4 GHz is only 2.5 counts, so a true
   error of 1.7 counts can read as 1. The neighbour is now counted whenever
   the chosen count is not exact.

5.2 osc_en raised before the bias at ss
   The bias wait of 50 reference cycles raised osc_en at 0.49 us against a
   bias settling of 0.5 us in the provisional ss parameters. The wait is now
   64 cycles (0.64 us). The parts bench measured 150 ns at tt.

5.3 Cold start near the 20 us limit
   Counting the chosen band once more after the search, then its neighbour,
   took six counts of 128 or 256 cycles and locked at 17.9 us at tt. When
   the last search step kept its bit, its 256-cycle count is the chosen
   band's and is now reused, so one count after the search is the usual case
   (12 to 15 us over the band-offset sweep). Two counts remain when the
   chosen count is fast or the last bit was kept short of the target.

5.4 Bench thirty times slower than the model
   A cold start took 35 s under Icarus although the plant and the bench used
   2.2 s of Python. The embedded interpreter's threaded BLAS spun between
   the plant's small matrix exponentials. The runner sets
   OPENBLAS_NUM_THREADS and OMP_NUM_THREADS to 1, and the cold start takes
   1.2 s.

5.5 Reset test counted every output unknown
   rst_n held low by its declaration from time zero gives the asynchronous
   reset no falling edge, so every flip-flop stayed unknown until the first
   clock. The test now asserts rst_n 1 ns after start, between clock edges,
   and checks from then on.

5.6 Stale snapshot after a count timeout
   A request left unanswered by a dead div_clk is answered later, when the
   ring runs again, and a new request toggled back to the old level would
   read that old snapshot as fresh. The counter now waits for the open
   request to be answered (with the same timeout) before it toggles again.

5.7 Bench gaps found by edited copies of the RTL
   Copies of the RTL with one change each were run on the relevant cases.
   Removing the handshake timeout passed div_dies_in_search, because div_clk
   stopped before a count and a first-answer guard caught it, so the case
   now stops div_clk inside the gate. A loss-of-lock filter of 8 cycles
   instead of 4 passed, so the pump-failure case now checks that lock drops
   4 to 7 cycles after inwin falls and is kept through 3 cycles out of
   window. Lock after 16 cycles, a monitor wait of 8 cycles, three restarts,
   a doubled deviation scale, no drift count, no final window, no neighbour
   count and a 0.4 us precharge wait each fail at least one check.

5.8 Lock window counted from before the loop closed
   On the extracted element the model bench's cold start at tt failed "lock
   after 64 consecutive cycles in window" with 70 cycles, because inwin was
   already high for six cycles of close_wait, before lock_detect counts. The
   check now holds the cycles counted while the loop is closed to 64 to 68
   and the whole run in window to 64 or more.

5.9 Closing on inwin still railed vctrl
   With cp_en raised on the reference edge at which inwin was first seen,
   the detector, released just after that edge, missed it. When the
   divider's edge fell just after, a down pulse of nearly a whole period
   began, and the band-7 cases at tt closed at +15 to +40 ps and still took
   vctrl down to 0.019 V. cp_en now leaves a falling-edge flop, so the
   detector is released half a period before the next pair of edges and the
   first pulse equals the phase error, whatever its sign.

5.10 Waiting for alignment on the kept band was too slow
   The kept band lies within about a count of the target, so div slipped a
   whole period against the reference only every few microseconds. With a
   150-cycle limit, 6 of 25 closings timed out (at ss and ff among them) and
   vctrl fell to 0.02 to 0.15 V. During the wait the ring now runs on the
   neighbour band on the side that the final count points to, which slips
   by at least a band step (about 19.5 MHz or more, so 123 cycles or fewer),
   and the kept band returns on the closing edge. Every case then aligned
   within 48 cycles (14 with a forced band). No transistor run covers the
   band's return at the moment cp_en is released (pending item
   closing_band_return).

5.11 A monitor case read with no lock
   The case monitor_open read the spacings with the loop never locked,
   which the new gating refuses. It now forces the nearest band and locks
   first, then takes the same two readings.

5.12 A loop that closed but never locked waited in state 7 (review G7)
   lock_detect's loss of lock required a declared lock, so a loop that
   reached CLOSED and never held inwin for 64 cycles (a dead pump, a ring
   stopped after closing) stayed in state 7 with every flag low, and the
   recalibration of CONTROL bit 0 could not be reached. lock_detect now
   counts the cycles closed with lock low; at ACQ_LIMIT (512) it sets
   acq_fail (STATUS bit 11, cleared with loss of lock by COMMAND bit 1) and
   counts as a loss of lock, so with recalibration the loop reopens and the
   band is searched again. The count holds at the limit, so the flag fires
   once in each run of lock low, and it also covers a relock after a loss of
   lock. A failed drift count in CLOSED is a loss of lock whether or not
   lock was declared: a ring that stops after closing is caught by the
   count's 256-cycle gate and 32-cycle timeout, 283 cycles after it stops in
   the case "ring stops after closing", before the limit. The limit stands
   above the model's acquisition (closing to lock declared) of 64 / 73 / 84
   cycles at tt / ss / ff (model cold start, printed as acquisition_cycles
   and acquisition_margin, own row acquisition_margin at least 2; 6.10 at
   ff), of 64 to 82 at the four crossings (the model bench of
   benches/crossings/crossings.toml, run by hand) and the logic bench's 68
   to 97 (97 after the align timeout); lock cannot come sooner than 64
   cycles, so a limit of 256 would have left only 2.6 times the slowest
   case, while 512 costs a 10-bit counter and reports a dead pump 5.12 us
   after closing. model.ACQUISITION_LIMIT is held to the RTL parameter by a
   unit test. Copies of the RTL without the limit, without the failed count
   as a loss, and without the wait of 5.13 each fail at least one check of
   the new or extended cases.

5.13 Search after a loss of lock read the drift count as its own
   The drift counts run back to back while the loop is closed. After a loss
   of lock with recalibration the settle step waited 48 cycles and the
   search asked for its first 128-cycle count while a 256-cycle drift count
   was still running; the counter ignored the request, and the search took
   that count's answer as its own. In the case "recalibration after loss of
   lock" the first step then lasted 70 cycles instead of 136, and the search
   ended on band 7 rather than band 8, both within the case's nearest-band
   tolerance. A 256-cycle count read against a 128-cycle target always reads
   fast, so the top bit is always dropped: a part whose band lies above 8
   would recalibrate into cal_fail. The settle step now also waits for the
   counter to be idle, as the start step already did, and the recalibration
   and dead-pump-after-closing cases check that the new search's first count
   starts on an idle counter. The cold start does not pass this wait busy,
   so its timing is unchanged.

5.14 Zero final count left the walk within a count of the target (review G9)
   A final count of 0 means a true error anywhere within one count, and the
   walk went one band up. With band 2 of the ff parameters 0.9 count slow and
   its step up moved to 1.84 counts, as at ff_hot_low, band 3 lay 0.94 count
   from the target and div slipped 37 ps a cycle. In the logic bench cases
   "closing zero reading 0" to "7" (div placed at eight phases as the walk
   starts), four phases closed on the 150-cycle timeout on the RTL before
   the change, with closing errors up to 3.8 ns and vctrl up to 1.835 V. The
   plant option zero_reading shows the counter one div edge a cycle on that
   band, so its count reads 0 at any phase.

5.15 Two bands from the start overshot the window
   Walking two bands on a zero count, as the review proposed, closed every
   phase of those cases at alignment. But inwin reaches the sequencer three
   cycles after the edge it measured, and two bands slip up to 6.4 counts a
   cycle with the steps of ss, so div runs that far past the window before
   the kept band returns. Over kept-band errors of -0.95 to +0.95 count at
   eight phases with the tt, ss and ff parameters (168 runs of the logic
   bench's plant, outside CI), 86 runs closed 0.5 ns or more from alignment
   (worst 855 ps) and 12 took vctrl below 0.45 V (0.383 V), against 5 and
   none for the one-band walk. A zero count now walks one band first, and
   when that walk times out a second walk goes two bands away, inward at
   bands 14 and 15. A late closing is flagged only after both. Over the same
   168 runs no run closed late or left 0.45 to 1.25 V, and one closed 507 ps
   from alignment (the same run as before the change). In the eight zero
   reading cases four phases align on the first walk and four on the
   second, 174 to 248 cycles after the walk band settled, with lock by
   16.58 us and closed_late low. Non-zero counts walk as before, and the
   sequencer's timer never exceeds 150.

6 Model and model bench
==============================================================================

6.1 Reference edge counted twice
   The model's 30 degree step first diverged, the error growing to a full
   cycle slip. The cycle's end was computed as start plus one period, which
   rounds below ``(k + 1) T``, so the next cycle's reference edge fell
   inside the present cycle and the detector saw it twice. Cycle ends and
   reference edges are now both taken as whole multiples of the period.

6.2 Divider edge rounded past the cycle end
   A divider edge that falls on the reference edge was found by the Newton
   search a few 1e-24 s past the cycle's end and was returned in the wrong
   cycle, with up left on for a whole period in the next. An edge that
   rounds onto the end of an interval is now carried into the next one at
   zero time.

6.3 Restart from rest missed by rounding
   osc_en low for two cycles measured 19.999 ns against the 20 ns rest time,
   so a restart kept the reversed mode. The comparison now allows for
   rounding.

6.4 Model slowed tenfold on a loaded machine
   Each interval of the filter was advanced by scipy's matrix exponential,
   whose small LAPACK solves took about 7 ms each while the other benches
   loaded every core, so 300 reference cycles took 21 s. The filter is now
   diagonalised once through its symmetric form and stepped in its
   eigenmodes, which needs no LAPACK call per step (0.13 s for the same run,
   equal to the matrix exponential within 1e-9 in a unit test).

6.5 Start run stopped on a missing node
   The oscillator deck now pauses until ph0 first swings, and its stop
   condition reads v(xosc.ph0), which the model bench did not save, so
   ngspice failed on every step. The start run saves that node too.

6.6 Phase margin wrapped by 360 degrees
   loopfilter.margin takes 180 degrees plus the principal angle of the loop
   gain, so a loop whose phase has passed -180 degrees at the crossing reads
   as a large positive margin (a unit test gives 360 degrees more than the
   true, negative margin). The model unwraps the phase from low frequencies,
   where the loop is two integrators, and loopfilter.margin now does the
   same; a unit test holds both to the negative margin.

6.7 Acquisition the long way round after the loop closed
   In the first cold start through cocotb the divider was 3.3 ns early when
   cp_en rose, yet vctrl ran up to 1.5 V before the loop pulled in. The
   model let the detector see the reference edge at which the logic raised
   cp_en, so the first up pulse lasted 6.7 ns and every later pairing went
   the long way round. cp_en follows that edge by the logic's clock-to-
   output delay, so the model's detector now misses the edge that releases
   it, and a unit test holds the first pulse to down for an early divider.

6.8 Search band at ff outside the measured bands
   At ff the tuned band was 4 at 0.637 V, 1.6 band steps below vmid, and the
   logic's search through cocotb chose band 2, whose curve the model had
   only extrapolated from bands 3 and 5. The lock point (about 0.95 V) lay
   inside the landing window, but the choice rested on an extrapolation. The
   bench now also measures, at vmid, the band that the model predicts the
   search will pick and that band's neighbours, and fills the other bands
   between measured ones by interpolation.

6.9 Oscillator gain from two points 14 mV apart
   At tt the tuned band held a secant point at 0.9287 V and the tuned point
   at 0.9426 V, and the model's curve took its slope there from those two,
   134 MHz/V against about 129 MHz/V from the band's ends. Each frequency is
   good to about 0.1 MHz, so two points that close carry a slope error of
   about 14 MHz/V. The curve now keeps the tuned point and drops any other
   point within 50 mV of a kept one.

6.10 Bandwidth at ff read off a curve with no point near one end
   With close points dropped, band 4 at ff kept only 0.45, 0.637 (tuned) and
   1.25 V, and the monotone cubic gave 112 MHz/V at 0.637 V, where the
   secants on either side are 102 and 131 MHz/V and a point 32 mV away had
   shown about 124 MHz/V. The varactor's gain bends there, so the bench now
   also runs the tuned band at each end of the landing window that lies 50
   mV or more from its points.

7 Noise estimate
==============================================================================

7.1 ISF kicks of one sign
   With 24 kicks of +10 fC into ph0 the fitted ISF held a DC term of 0.030
   (Gamma, against an rms of 0.099). A second run with -10 fC kicks gave the
   same fundamental but a DC term of -0.030, so the term was no linear
   response. Every kick left a timing shift of about -25 fs whatever its
   sign, from the drift of the start-up and from even-order effects. The
   kicks now alternate in sign, so such a shift falls at the Nyquist
   harmonic of the 24 samples and leaves the fitted series (Gamma DC 0.0003
   afterwards).

7.2 Fit window too early after the kick
   With alternating kicks and a window 2 to 4 ns after each kick, the
   responses to positive and negative kicks at neighbouring phases differed
   by a factor of two, and the fitted Gamma fell from 0.099 to 0.053 rms. A
   run of two copies of the oscillator in one deck, one of them kicked once,
   showed why: the edges jump by about 290 fs at the kick, come back to zero
   within 1.5 ns, and then swing about the final shift (45 fs) with a period
   near 4.5 ns for another 6 ns. The kick excites the ring's other modes,
   and their beat with the wanted mode moves the edges until it has died
   down. The later window now runs from 5.8 to 7.45 ns after each kick, with
   20 kicks 18 cycles apart (the most that the four-minute budget allows at
   ss), and a test with a decaying extra shift after each kick covers the
   fit. The beat has not quite died down at 5.8 ns, so the step can read
   about 15 % low. After the beat the two copies still drift apart by about
   1 fs/ns, which the fit's common slope takes up.

7.3 Kicks that missed part of the cycle at ss
   The kicks were placed from the 2.4 GHz target period and stepped through
   one cycle of phase. At ss the oscillator level ran at 2.3985 GHz, 0.06 %
   below the target (the lock point is tuned only to 1 MHz, and the ring's
   frequency still falls by about 0.05 % over the run), so the 20 kicks
   covered only 266 degrees. The series fitted to them gave a DC term of
   0.096 and an ISF largest 67 degrees away from the input's zero crossing,
   and the oscillator's bias noise came out at 2.65 ps. The kicks now step
   through 1.45 cycles, which covers the cycle for a period error of up to
   0.12 %, and a gap of more than three spacings fails the estimate. A short
   run to measure the period first was tried and dropped: its period, taken
   before the ring has settled, was no nearer than the target, and it cost
   25 s of the four-minute budget.

7.4 Too few bias points
   With 12 bias points a cycle, the element's pair was fully switched at
   every point: all of the tail current, and all of its noise, went to one
   side. The balanced window near the input's zero crossing, where the
   pair's own noise peaks, fell between points. The estimate now uses 24
   points.

7.5 Pump noise scaled by its duty
   The first estimate scaled the pump's on-state noise by the duty (reset
   pulse 0.51 ns in 10 ns) at every offset. That is right for white noise
   but overstates slow noise, whose charge a cycle scales with the duty
   itself, by 1/duty (13 dB). The pump's noise is dominated by flicker of
   its reference device (xpref_nm, whose current the PMOS mirror multiplies
   into the up source), so the in-band estimate was 11 dB too high. The
   gated noise now keeps duty^2 of the noise at the offset and adds the
   noise folded from the multiples of the reference.

7.6 Sign of the cross-spectrum
   Taking the currents into ph0 and ph4 of one device as fully correlated,
   with the sign of their cross-spectrum, put steps into the estimate where
   that sign changes with frequency (near 30 MHz). The current into ph4 is
   now split by the correlation coefficient into a correlated part and a
   remainder.

7.7 Pump on-time from the wrong node
   The first on-time was the width of up and dn. The up current reaches the
   output through the switch driven by upb, which the detector's pass gate
   delays, so the width is now that of upb low and dn high.

7.8 Tests that passed a factor of two
   The first known-answer tests of the jitter integral, the gated pump
   noise, the kick charge and equation 9 compared values near 1e-13 s, 1e-22
   A^2/Hz and 1e-14 C with pytest.approx, whose default absolute tolerance
   of 1e-12 accepted any of them. A copy of the module that dropped the
   factor of two in the integrated phase noise still passed. Every
   comparison now sets abs=0, and each of sixteen planted slips (that factor
   of two, 1 - G for 1 + G, the sign of the sensitivity, the duty in place
   of its square, and others) fails the tests.

8 Measurement code
==============================================================================

8.1 Band overlap positive across a gap
   band_figures took f_high(k) - f_low(k+1) in code order, so a table whose
   bands fell with the code read +200 MHz of overlap where 20 MHz were
   missing. A table must now rise with the code at both band ends and is
   refused otherwise, because the band search assumes a rising code and
   sorting would hide a bank fault.

8.2 Stale value after a failed meas
   measures() read the first ``name = number`` line, so a value printed
   after a failed meas (which keeps its old value) was accepted, ``1.2V``
   read as 1.2, and ``-nan`` raised a bare ValueError. A log with any
   failed-meas line is now refused whole by measures() and by run(), and a
   value must be printed once as a finite number with nothing attached. The
   failed-meas lines were taken from ngspice's source, and no ngspice run
   was made to confirm them.

8.3 NaN rows accepted from wrdata files
   read_table parsed ``nan`` and ``inf`` as numbers. Rows with NaN or
   infinity, a short row, a repeated column name and a missing header are
   now refused, each with the line number.

8.4 Power needed numpy 2
   average_power called np.trapezoid, which numpy 1.26 (allowed by
   requirements.txt) does not have. The trapezoid sum is now written out and
   integrates exactly over the simulator's samples instead of a 20001-point
   grid.

8.5 Negative phase margin read above 180 degrees
   loopfilter.margin returns 180 plus np.angle of the open-loop gain, which
   wraps at -180 degrees. A loop with its zero at 100 MHz and its crossing
   at 10 MHz has -12.3 degrees of margin by hand and reads 347.7 degrees,
   which passes any lower limit. The fix is to take the phase in (-360, 0]
   before adding 180. test_negative_margin_by_hand is kept as a strict
   expected failure until then.

   Fixed: margin() now unwraps the phase from low frequencies, where the
   loop is two integrators, and the test is an ordinary one.

8.6 Two make targets at once broke the layout build
   make band-drift at tt and ss started together both ran make build, and
   each removed build/layout while the other's Magic run was writing into
   it, so one stopped with an error. Targets that rebuild the layout are
   started one at a time, or the second bench is started with signoff sim
   once the first build has ended.

9 Ring element layout (layout/ring_element.py)
==============================================================================

Figures in this section are from the element's own configuration
(``signoff run signoff/ring_element.toml``, extracted) or from the oscillator
bench on the extracted element, as each note says.

9.1 Devices drawn over stale ones
   A second run of the device script in the same folder gave the interleaved
   switches and the enable hundreds of mcon, licon and diffusion errors,
   because Magic's load reopened the .mag of the first run and the generator
   drew on top of it. Each .mag is now deleted before its cell is loaded, and
   ``make layout`` starts from an empty build/layout.

9.2 One row of gate contacts at l 0.15
   With the kit's alternating gate contacts turned off, the enable and the
   bank switches broke poly.2 and li.3 (0.33 um contacts at a 0.48 um finger
   pitch). The l 0.15 devices keep the alternation, and a second gate bar at
   the far end is joined outside the device. The pair at l 0.25 keeps one row.

9.3 Gate contacts taken for source and drain stripes
   The enable's lower gate contacts were read as stripes, and a via on one
   tied en to vss (LVS: en and vss shorted). Stripes are now only the met1
   that lies within the diffusion.

9.4 Via1 pads too close on 0.23 um stripes
   An enclosure of 0.085 um on every side gave 0.32 um pads on stripes
   0.44 um apart (met1.2, met2.2). Stripe vias now take 0.055 um across the
   stripe and 0.085 um along it.

9.5 Switch gate lines open
   The bank's column lines ended 0.025 um short of the gate bars, whose exit
   was measured from the n-well instead of the tap ring, and LVS found the sw
   nets split. The lines now sit on the measured exits.

9.6 inp and inn shorted
   The n half's gate label was written at the p half's coordinates, because
   the port boxes of a half were kept before its mirror. Both labels now take
   the mirror explicitly.

9.7 Supply line too near the coupling capacitor
   A met3 vss line 0.7 um from the coupling capacitor broke capm.2b_a and
   capm.11, and the bias capacitor's via2 sat under its capm (capm.8). The
   supply lines moved out, and the via lands on the plate's contact side.

9.8 Enable stripes over 1 mA/um
   Drawn as five fingers of 5 um, each inner stripe of the enable carried
   about 0.5 mA in 0.23 um of met1. The enable is now ten fingers of 2.5 um
   (same W and L) with 0.30 um stripes, below 1 mA/um. The start-up gain at
   ss fell from 2.279 to 2.256.

9.9 Start-up row held to the schematic
   With coil_pi, cml2cmos, div_load and bias listed as cells without a
   layout in the element's configuration, the sign-off held the start-up row
   to the schematic although the element was extracted. The deck now
   includes those schematics as loads, and the configuration lists the
   element alone.

9.10 Range lower on the extracted element
   Each tank node carries 136 fF of extracted capacitance, of which about
   80 fF lies between the plates of the element's own MIMs (Magic gives the
   19.85 um coupling capacitor 35 fF between its plates besides the device,
   4.5 % of its value; whether this repeats the model's perimeter term was not
   checked). Against the schematic with its estimated wire loads, the range
   fell about 2 % (vco bench, extracted, 9.3 um cross capacitors: 2.168 to
   2.586 GHz at tt, 2.075 to 2.477 GHz at ss, 2.264 to 2.692 GHz at ff), so
   the slow corner's top sat 1.1 % above 2.45 GHz and the fast corner's
   bottom 3.7 % below 2.35 GHz. The cross capacitors went from 9.3 to 9.0 um
   to centre the range between the two: 2.100 to 2.521 GHz at ss and 2.292
   to 2.738 GHz at ff (sign-off run, extracted), 2.9 % and 2.5 % inside the
   limits.

9.12 MIM plates too near met3 after the varactor change
   Adding the middle varactor slice (its 13.3 um capacitor above the trunk,
   its gate crossing the trunk on met3) broke the 1.2 um spacing between a
   MIM capacitor's met3 plate and other met3. The bank capacitors were moved
   1.0 um west and the fixed capacitors 0.5 um west. The middle slice's
   resistors sit in a new column inside the resistor bank, vd2 runs to the
   divider on met4, and the planted bank-via fault's patch was regenerated
   against the new script (it removes the same via). The element signs off
   with 70 devices and 13 ports matched, and is 103.86 by 158.31 um.

9.11 The noise estimate named schematic devices
   The model bench's noise deck probed xe0.xtail and grouped sources by the
   schematic's names, which the extracted netlist renumbers finger by finger.
   Devices are now grouped by the nets they connect (gate on inp or inn: pair;
   on the tail, ib, tsrc or en: tail; the rest: bank and varactor), read from
   the netlist that the bench includes.

10 Spur bench (elementring/spur.py)
==============================================================================

Figures in this section are from development runs of the spur bench at tt
and ff (pump, filter and bias on their schematics), made before the sign-off
run.

10.1 Settling tail of C1 read as ripple
   Started as the loop bench's settling run (divider phase at the reference),
   the loop left C1 3.4 mV above the mean of cpo, draining through R1 as a
   sawtooth at the reference rate that a linear detrend does not remove. V1
   read 3.3 dB high at tt. The bench now takes the offset at which the pump
   leaves no charge in C1 from a short probe run, starts the measured run
   there, and refuses a window with more than 3 fC a cycle into C1.

10.2 Time step of 40 ps too coarse at ff
   The divider edge jumped by 5 ps from cycle to cycle and V1 read 17 % high.
   At 20 ps and 10 ps V1 agreed within 0.1 %; both loop runs use 20 ps.

10.3 Mismatch draws differ between decks
   The same seed draws other values for the same devices in another deck,
   because they are drawn in netlist order. Offset and ripple are therefore
   measured in the loop deck alone, and the bench checks that its probe and
   measured runs start from the same operating point.

10.4 Frequency still falling after the start
   With 3 ns after the first swing, the first step's frequency fell by
   2.8 MHz while it was counted, and the gain read 138 MHz/V at tt. The
   stepped run now waits 5.5 ns before its first step.

10.5 Gain at the reference rate
   The coupled varactor slice's gate returns to its bias through 41 kohm in
   about 41 ns, so at 100 MHz the slice sees most of vctrl's ripple. The gain
   is therefore read within 4.6 ns of each vctrl step (132 MHz/V at tt,
   against 131 MHz/V from the oscillator bench's points).

10.6 vctrl off its source after the start
   In one sample at tt the check that vctrl had reached its level failed at
   2.1 mV, because the varactors' charge drew vctrl away through its source
   resistance during the start. Each tuning point now takes the mean vctrl
   over the cycles that it counts.

10.7 Band predicted off at ff
   One point in band 8 predicted the lock band with 1/f^2 falling 1.8 % a
   band, which missed by 0.16 V at ff. The steps now span +-0.15 V around the
   predicted point.

10.8 Spur bench locked a band that the search would not keep
   At ss_cold the spur bench's gain read 88.6 MHz/V against 122 to 144
   MHz/V in the model bench. It guessed the band from one band 8 point with
   1.8 % a band (about 2.0 % there) and never checked the guess, so it
   locked band 13 at 0.614 V, 22 MHz above the target at the 0.804 V hold
   level where band 12 is 4 MHz below. Its quadratic, read near the edge of
   its span across a kink of the curve near 0.73 V, gave 88.6 MHz/V against
   101.9 MHz/V from points started from rest. The bench now runs the
   neighbour band when the measured band misses the target at the hold
   level by more than a quarter of the band share, and locks band 12 at
   0.831 V with 151.1 MHz/V. At ff_rc_high the low gain is real: band 13,
   the band that the search keeps, reads 87 to 90 MHz/V from rest near its
   lock point and steepens to 154 MHz/V above 1 V. The model bench's tuning
   walk keeps the band whose lock point lies nearest mid-range (band 12 at
   1.035 V there), not the band that the search keeps, so its window there
   misses the flat part (pending item crossings).

10.9 Small step model refused at 0.61 V
   The first small-step runs at ss_cold, in the band of 10.8, could not
   build the model: at 0.614 V the charges for -20 to +20 ps of skew were
   -9.50, -3.48, 3.29, -4.88 and 2.89 fC, and a 100 ps up pulse gave 35.5 fC
   against 80 fC down, so the lone-pulse table was refused. With the band
   choice mended the lock lies at 0.831 V, where the transfer rises
   monotonically. The up side's weak narrow pulses at 0.61 V are left (the
   pump bench's gain ratio at 0.62 V, pending).

10.10 Small step against the model at ss_cold
   On this step's circuits the 20 ps step agrees within 9.2 / 7.6 / 8.3 %
   at tt / ss / ff, but reads 24.6 % at ss_cold. There the model settles
   with the divider 10.4 ps late and the transistor loop 7.4 ps early, so
   the two work on different slopes of a pump whose charge is not linear in
   skew near the locked cycle. At every corner and crossing the model's lock
   sits 8 to 18 ps later than the transistor loop's (spur bench, each
   error's mean over the five edges before the step). The cause is not
   found; the pump bench drives ref and div through the same buffers, but
   from ideal clock edges (pending item crossings).

10.11 Spur bench on a band that the logic does not keep (review G10)
   The bench chose its band by a rule of its own and ran band 8 at 0.762 V
   at tt, while the logic's search keeps band 7, which locks at 0.954 V. It
   now takes the band and the lock point from kept_point, the model bench's
   function, and stops if the band run differs. Its behavioural oscillator
   is a quadratic held to the target at the lock point and fitted to the
   kept band's resolved points within 0.15 V, which meets each point within
   0.036 MHz at tt, ss and ff; a tuning point from rest at band 7 and
   0.9535 V read 2.39998 GHz. The gain of the resolved points lies 0.7 %
   (tt) and 2.4 % (ss) above that of a stepped run, so the spur reads up to
   0.2 dB high. On band 7 at tt the spur is -74.91 dBc against -87.84, and
   the small step agrees within 12.10 % against 6.00 %, because the
   transistor loop locks 12.8 ps before the model there (note 10.10). A
   mismatch sample keeps the bench's own rule, because kept_point alone took
   208 CPU-s on sample 1's mismatch (a one-off run outside the bench, band 7
   at 0.9530 V), against the sample's budget of 80 (pending item
   spur_samples_band).

10.12 Lock offset read from C1 alone
   The probe run read the offset at which the pump leaves no charge from the
   charge into C1 alone. While the loop still moves, C2, C3 and the
   varactors take a few fC a cycle as well, so the offset missed by up to
   6.5 ps, and at ss and in two of ten mismatch samples the first run from
   lock was refused and a second one was needed. The charge into every
   filter capacitor is now counted, and over 14 recorded runs the probe
   misses the accepted run's offset by 2.0 ps at most. The accepted run
   starts elsewhere, so its figures move: at ss one run instead of two (390
   against 540 CPU-s), spur -62.3119 against -62.3287 dBc, small step 6.1820
   against 6.3089 %. At ff the run still starts 1.3 ps off its target,
   because the first divider edge's delay changes with the start time, and
   the small step moved from 7.8831 to 9.1348 % and the net charge from 0.11
   to -1.05 fC a cycle (open).

11 Output buffer, order detector and phases bench (elementring/phases.py)
==============================================================================

Figures in this section are from development runs of the phases bench and
design bench buf_match (buffers on their schematics, the ring element
extracted from 11.6 on), made before the sign-off run unless named.

11.1 Delay mismatch read on a buffer that the ring does not have
   The single-buffer bench gave 1.17 ps sigma, 1.08 ps of it from the
   buffer's own tail diode. In the oscillator the eight diodes sit in
   parallel on ibuf, so that part moves no spacing. Design bench buf_match
   holds eight buffers on one bias line with the oscillator's loads and
   reads the spread of their delays: 0.956 ps sigma before the resize.

11.2 Delay mismatch of 0.96 ps sigma (review L5)
   With mismatch on one device group at a time, the first inverters gave
   0.62 ps, the second 0.37 ps and the output inverters 0.26 ps. The first
   inverters four times and the second twice their old area give 0.535 ps
   (buf_match, 10 samples, tt) for 0.5 mA more a buffer (1.807 mA against
   1.309 mA).

11.3 Duty cycle read before the buffers had settled
   Measured 3 ns after the ring first swung, the duty cycle read 52.7 to
   54.7 %, because the buffers' self-bias follows the growing swing with
   about 3 ns. The window now opens 12 ns after the start.

11.4 Maximum step fixed for a whole transient
   ngspice keeps the maximum step through stop and resume, so the bench
   makes two runs in one deck: the start from rest at 200 steps a cycle for
   spacing and duty, and the reversed mode and the restart at 50 steps a
   cycle, which read only the mode and rev.

11.5 Duty cycle over 53 % at ss after the resize
   With the larger inverters and the old keepers the duty cycle read 53.35 %
   at ss. Keepers twice as wide (2/4.8 um) and a second-inverter p/n ratio
   of 2.7 bring every corner within 47 to 53 %.

11.6 Spacing error of 5.5 to 12.8 degrees under mismatch
   The tank spacings were within 0.2 degree of 45, but in one sample buffer
   7's tail gate sat 67 mV below ibuf and out7 was 12.7 degrees late. The
   nfet switch between ib and the tail gate (gate at vdd, source at 0.95 V)
   is near cut-off through body effect and let the tail's ripple pump the
   gate down. A 1/0.15 um pfet in parallel, driven by enb, gives 0.83
   degree for the same sample.

11.7 order_det reads the wanted mode as reversed at ss
   The kit's dfxtp_1 sampling tap2 on tap0 at 2.29 GHz, 1.71 V and 125 C
   swung its master node to about 0.9 V only. In two of eight mismatch
   samples at ss rev stayed high through the whole run in the wanted mode,
   and in the others it fell up to 12 ns after the start. order_det is now a
   true single-phase flip-flop of the divider's kind, with an equal gate
   load on its data pin so that every tap is loaded alike; the same eight
   samples at ss read rev low within 11 ns of the start and high in the
   reversed mode.

11.8 rev judged over a whole window
   The bench first required rev to hold its level through the whole
   measurement window, which opens 12 ns after the start, although the
   sequencer reads it some 200 ns later. rev is now judged over the
   window's last cycle, and the time of its last change is printed.

11.9 Bench over its CPU budget on the extracted element
   Magic extracts every finger as its own device, and the extracted element
   cost about 2.3 times as much a time point as the schematic. The phases
   bench took 280 to 310 s a run, the vco bench 600 to 700 s and the loop
   bench 1557 s at ss. The parallel fingers are now merged into one device
   each (layout/merge_fingers.py) with every capacitance kept: 63 devices
   in place of 149, the element's frequencies within 0.01 % and its gain
   within 0.3 %, and the loop bench back to 1192 s at tt.

11.10 order_det judged on runs too short for it
   With the resized buffers and the new order_det, the sign-off run failed
   the oscillator, model and loop benches with "order_det reads reversed in
   the wanted mode" at a few points, whose runs end about 10 ns after the
   start, where rev settles (6 ns at tt, 10 ns at ss in the phases bench).
   The oscillator bench now judges rev only on runs of 12 ns or more after
   the start (its tuning runs, 13 ns), and the phases bench judges order_det
   at every corner and sample.

11.11 Window times lost from the log
   ``print`` of vectors made in different plots wrote names such as
   ``tran1.rest_start``, which the log reader did not find, and the bench
   failed to read its own window times. The times are now vectors made
   before the first run and written with ``echo``.

12 Phase-spacing monitor (mon_mux, mon_xor, mon_dac, mon_cmp)
==============================================================================

12.1 XOR inputs skewed by a buffered splitter
   A first XOR took a and b through buffers that made each complement, and
   the two paths differed by 25 to 50 ps. The Gilbert cell now takes a on
   its quad, with one inverter for the complement, and b on its lower pair
   against an internal 1.1 V level. The remaining path skew (1.3 to 2.2
   degrees at tt, 3.3 to 4.6 at ff, design bench mon_xor) is shared by both
   reads of a pair and cancels in the exchange.

12.2 Low-threshold model bin stops at ff
   The XOR's 2 um lvt fingers aborted the ff run with the BSIM4 error "Pclm
   is not positive". The fingers are 3 um.

12.3 Decode nodes kicked by the switching selection
   Select lines driven only through pass gates moved by 0.2 V as the taps
   switched next to them, and with far set one path stayed at vdd for 0.6 ns.
   Every select line now has a static driver.

12.4 Tree mux failed at ss and mismatched
   The first mux passed each phase through a tree of three tristate stages.
   Its internal edges took 100 to 150 ps, the tree output swung only 0 to
   0.72 V at ss, 1.71 V and 125 C, so every ss read sat at the XNOR level,
   and the pair error under mismatch was 2.04 degrees sigma (2 samples of
   mon_legs). Because the swap followed the trees, a phase also used a
   different tree in the two reads of a pair. The mux is now one nand2 leg a
   tap, a transmission gate from each leg onto bus a and bus b, and one
   inverter after each bus, with the swap made in the decode. mon_legs: path
   delay 147 / 183 / 114 ps and nominal pair error within 0.05 degree at tt /
   ss / ff; 0.62 degree sigma (-1.19 to +1.28) over 6 samples at tt, still
   over the 0.1 degree sigma that the legs were given (open, listed under
   mon_mux).

12.5 DAC window short of the near reads at ff
   With the window's offset at code 176 the near reads fell below code 16 at
   ff, where the XOR swing shrinks against the window. The offset is now at
   code 192 (LSB 2.13 / 2.43 / 1.90 mV at tt / ss / ff).

12.6 Monitor bench over its CPU budget
   With each read a run of its own in one ngspice process (pipe mode) from a
   preset average, the bench took about 48 CPU-s a read at tt with the tree
   mux, about 25 CPU-minutes a sample against the 5 minutes of the plan:
   each read held 1.3 ns for the mux to start, re-preset the averages six to
   twelve times and walked eight to twelve decisions to bracket the flip. It
   is not run by the sign-off configuration (open, monitor rows pending).

12.7 Monitor bench read an unsettled ladder
   With the new mux the bench read 9.2 degrees of error at tt, and the codes
   of reads with equal averages differed by up to 46. The bench changed the
   DAC code 0.5 ns before each comparator clock, but the ladder settles in
   about 7 ns (design bench mon_dac), so each decision saw the codes before
   it. Every decision is now a fresh run from an operating point with the
   average preset and the code applied, as the plan had it. The latch of the
   comparator's output can sit at a metastable operating point (q at 0.28 V
   after the first clock), so each run clocks once to set it and decides on
   the second edge. With both, the 32 thresholds follow the settled
   averages at 0.471 codes a mV, within 0.91 code of a straight line.

12.8 Readings compressed towards 45 degrees
   Given the 32 brackets of the tt run, pll_ctrl read the spacings of 41 and
   49 degrees as 42.35 and 47.81 degrees. Near 45 degrees a read moves 1.56
   codes a degree, against 2.4 on average between the adjacent and far
   pairs, because the bus edges round the XOR's 52 ps pulses; the design
   bench mon_xor, which found a slope ratio of 1.08, drove the XOR with the
   first mux. The worst error is 1.35 degrees with no mismatch. The cause
   was found later (note 12.11).

12.9 Benches broken by the tap ports
   Bringing tap1 to tap7 out of the oscillator level for the monitor left the
   phases bench saving ``xosc.tap2``, now a top-level net, and the noise
   bench's ISF deck with the old port list. Both decks were changed to the
   new ports. The ISF deck kept its own surroundings until note 3.20.

12.10 Floating clock pin of the monitor load
   The first oscillator decks with mon_load gave "singular matrix" at the
   operating point, because its clock pin hung on a lone 5 fF capacitor.
   There is no reference in those benches, so the pin now sits at vss.

12.11 Near-pair pulses short of full height
   Rerun on the nand-leg mux, mon_xor read an exchanged slope ratio of
   0.695 / 0.739 / 0.876 at tt / ss / ff, with swap 0 at 0.506 at tt. The
   waveforms of mon_edges at 45 degrees showed why. The buses take 96 to
   140 ps (20 to 80 %), set by the eight gates' own junctions, the single
   2/4 um restoring inverter gave a and b edges of 47 to 58 ps, and the
   XOR's complement of a came 30 ps after a, so the quad switched about
   20 ps late while b switched the lower pair at once. The near pulses of
   swap 0 were 26 and 10 ps wide instead of 52 and peaked at 0.24 and
   0.04 V against 0.49 V. Each bus now has a 2/4 um and a 6/12 um inverter
   (edges of 23 to 30 ps), and the XOR takes a through one inverter and one
   always-on transmission gate with a weak cross-coupled pair, so both sides
   of the quad switch together. mon_xor: exchanged ratio 1.052 / 0.936 /
   1.056, no 5 or 10 degree segment from 40 to 100 degrees more than 5.2 /
   8.6 / 6.6 % from the mean slope.

12.12 Leg mismatch above the area law
   At minimum length the kit's mismatch model multiplies the threshold
   spread by 2.2 for pfets and 1.42 for nfets over the area law, and the
   leg's pfet gave the largest share of the pair error. The legs grew to
   5, 6 and 10 um (were 4, 4 and 6) and the gates to 4/4 um in two fingers
   with the bus on the shared drain. mon_legs, 6 samples at tt: 0.416 degree
   sigma, -0.97 to +0.74 degrees (was 0.62, -1.19 to +1.28). A wider gate
   loads its own bus and raised its sensitivity, and a 0.3 um gate length
   took the path delay to 227 ps, over half a period. The tap now carries
   about 18 fF of leg instead of 12 (see note 12.19 for mon_load), and the
   mux draws 3.60 mW while a reading runs (was 2.13). Still over the 0.3
   degree sigma aimed for (open).

12.13 Leg bench read the previous edge
   With path delays of 220 to 227 ps the first crossing after a tap edge
   was the response to the edge before, which halved the sensitivity that
   mon_legs read. The bench now looks from 60 ps after each edge on.

12.14 Slope falling over the far reads (open)
   The slope of the far reads falls by 10 to 20 % from 45 to 100 degrees,
   most at ff, with ideal inputs on the XOR alone too. Extra load on the
   outputs, tail, common nodes or tail gate did not change it, and the
   cause is not found. It keeps the exchanged ratio at 1.056 at ff.

12.15 Comparator clock high too short for the bench
   A decision near the flip takes 0.35 to 0.83 ns, and the bench's 0.25 ns
   high phase reset the StrongARM before it decided. That, not the output
   latch, left q at 0.28 V (note 12.7). The bench's clock now stays high for
   half a reference period like the reference itself. An .ic on the output
   latch (a .nodeset had no effect) lets the first edge decide, and a
   decision is judged on the settled levels of q and both StrongARM outputs,
   read every 50 ps for up to 1 ns.

12.16 Average chased while the XOR tail settled
   From the operating point the XOR's tail settles with a time constant of
   about 1.5 ns and the 1.1 V reference more slowly, so the settled average
   kept moving by millivolts over the first nanosecond, and presets renewed
   within one run chased it (the 0.052 LSB drift of the previous bench).
   Each Newton step is now a run of its own, and every run has its release
   and its clock at the same instants from t = 0. A first decision carried
   in the settling run kicked the average by an amount that depended on
   its answer, and the Newton steps then flipped between two presets
   1.2 mV apart, so settling runs keep the clock low.

12.17 Settings with b high at the operating point read 45 mV high
   The XOR tail sits 0.3 V higher with b high, so its transient from the
   operating point depended on the level of b at t = 0, and the settings
   that started with b high read about 45 mV high on avgp. The bench now
   shifts the taps of each setting so that the tap on bus b rises at the
   same phase, 20 degrees, and b starts low with the same waveform.

12.18 Monitor bench over its CPU budget
   One settling run a Newton step and two decisions a setting, each a run
   from its confirmed preset, bring a sample to 127 runs and 147 simulated
   ns (about 430 before) and 10 to 16 CPU-minutes, against 5. The deck costs
   3.7 to 7 CPU-s a simulated ns with the machine idle or shared, and half
   its devices are the mux's static select decode. The sign-off now runs the
   bench at tt, ss and ff and on five mismatch samples at tt, on a machine
   about twice as fast as the one that gave those minutes. There the tt run
   took 364 CPU-s (138 runs) and the samples 409 to 499 CPU-s (147 to 176
   runs), still over 5 minutes (``signoff sim`` of the monitor bench at tt,
   three at once). The samples take more runs than the corner because fewer
   of their presets are confirmed at the first run (0 to 2 of 32, against
   16), since the legs' mismatch moves each setting off the line through the
   others.

12.19 Loop settling at ff with the grown legs' load
   With mon_load carrying the grown legs' tap devices, the loop bench's
   settling run at ff moved 2.30 ps in its last ten cycles, over the bench's
   settled spread, and the bench stopped, in both CI runs of this step on a
   clean clone; every other bench and corner met its rows with it. There
   was no time left in the step to find why, so mon_load keeps the previous
   legs (4/6 um tap devices, about 6 fF less a tap than the monitor now
   has), as in the landed loop, and the difference stands in the pending
   list (item mon_load_legs).

   With the legs moved to the outputs (note 12.20), mon_load carries the
   grown 5/10 um devices on out0..out7, and the loop bench at ff settled to
   a spread of 0.05 ps (one run, sign-off library). The settling run has no
   mon_load of its own, so the legs reach it only through the oscillator
   fit of the tuning walk. Why it failed with the legs on the taps is still
   not known.

12.20 Monitor reading the taps instead of the outputs
   Each cml2cmos drives out and tap from separate inverters on one node,
   and the monitor's legs hung on the taps, so under mismatch the outputs'
   own inverters moved the spacing that the mixers see without the monitor
   seeing it (review G3: 0.30 degree sigma between tap and output spacings).
   The legs now hang on out0..out7, and mon_load stands for them there in
   every oscillator and loop deck. An output carries 50 fF and about 17 fF
   of disabled leg, and the output inverter (7/18 um) keeps its size: the
   lowest duty cycle is 48.00 % at the ss_cold crossing (was 48.57 %) and
   the power at ff rose from 60.96 to 61.34 mW (loop bench, ff). The
   monitor bench now drives its inputs from the output inverter into 50 fF
   and reads 0.253 degree at tt without mismatch against the output
   spacings. The design benches of the monitor (mon_xor, mon_edges,
   mon_power, mon_legs) still feed it from tap-sized inverters and were not
   rerun.

12.21 Monitor samples filling the machine's memory
   The first sign-off run with the monitor bench in it was stopped after 25
   minutes with four monitor processes at 4.2 to 5.4 GB each and 3 GB of
   the machine's 23 GB left, and a run of the bench beside it stopped when
   ngspice reached its data limit of 5.8 GB. ngspice keeps the plot of
   every tran, about 40 MB of one run of this deck with the read window of
   note 14.6, and a sample makes 130 to 180 runs. Four settings read with
   the RSS printed after each grew from 0.82 to 1.54 GB over 28 runs. Each
   run now frees the plots before it starts, and the same four settings
   stayed at 0.46 to 0.47 GB.

12.22 Monitor bench still over its CPU budget
   The bench took 324 to 483 CPU-s a run at tt, ss, ff and on two samples at
   tt (138 to 168 runs, 146 to 192 simulated ns), against 190. A Newton step
   of at most 10 mV now goes to the decisions without a run of its own: the
   confirming run had always taken the same preset on, and the map's error
   on the steps that runs checked is at most 0.8 % of a step. The first code
   of a search comes from the earlier settings of the same near or far, swap
   group, because the four groups sit up to five codes off one line, and the
   first setting of a group searches in steps from two codes. At ff (-40 C)
   dynamic gmin stepping took up to 5 CPU-s for an operating point, so the
   deck takes ten fixed steps, which reach the same point within 1 nV.
   Brackets and readings are unchanged at every corner and on both samples
   run (reading_err_deg 0.2525 / 0.5841 / 0.2036 at tt / ss / ff, 0.9419 and
   0.4335 on samples 1 and 2), with 110 to 119 runs of 122 to 136 simulated
   ns and 318 to 533 CPU-s a run on a loaded machine (``signoff sim`` of the
   monitor bench). A run is not continued into another code, because one
   code step kicks the preamplifier by 4 mV for 2 to 3 ns and the XOR tail
   is still moving. One settling run and two decision runs a setting, about
   110 ns, are therefore the floor, and the mux's static select decode
   costs half the CPU of every time point. The cut was reverted (note 12.23).

12.23 Monitor sample stopped on a decision run (cut reverted)
   In the first CI run of this step, with the cuts of note 12.22, the
   monitor bench stopped at mismatch sample 3 at tt after 19 of its 32
   settings: a decision run of setting (1, 1, 0) ended in ngspice with "Too
   many iterations without convergence", the bench's reads of that run
   failed, and monitor_error_mismatch had no value for that sample, so the
   sign-off failed. Samples 1, 2, 4 and 5 read 0.434 to 0.942 degree. The
   fixed gmin steps and the presets taken from the map came in with the
   cut, and which of them led to that run was not examined. The bench is
   back to the landed reading, which passed that sample in the CI run of
   the monitor sign-off step, and the cut is left for a step that reruns
   the sample alone first.

13 Logic flow (flow/)
==============================================================================

13.1 Flow over its 10-minute budget
   The stock flow ran pin access up to three times at about 100 s each, and
   took 11 to 13 minutes on 2 cores. The detailed router now reuses the pin
   access that global routing found (-no_pin_access) and still ends with 0
   violations: 8.8 minutes.

13.2 Longer detailed routing with the guards
   With the order guard, the align step and the falling-edge cp_en flop the
   block grew from 4,768 to 4,955 instances, and the detailed router needed
   eight rounds instead of six. The flow took 1188 s of wall time against
   803 s in the previous CI run, close to its 25-minute bench limit on a
   fully loaded machine. A core utilisation of 30 % instead of 35 % routed
   in 8 minutes instead of 12, but the router then stopped with "Guide is
   not connected to design" (DRT-0218), so the floorplan stays and the
   bench's limit is 40 minutes.

14 Crossings
==============================================================================

14.1 Output buffers stuck high at ss, 1.71 V, -40 C
   The ring ran at 0.56 V differential peak, but every output stayed at vdd
   for the whole 22 ns of the phases run. The enable switches between ib and
   the tail gate sat near cut-off with their source on the 0.96 V bias line,
   so the tail gate took over 100 ns to charge. The tail is now switched at
   its source by a 20 um nfet, its gate stays on ib, and an always-on device
   under the diode keeps the ratio. Alone at that crossing the buffer then
   switches fully from 0.12 V of input within 30 ns.

14.2 Duty cycle 46.6 % at the same crossing
   Once switching, the output's rise into 50 fF took 68 ps against 45 ps for
   its fall, because the pfet is weakest there. The output inverter is now
   7/18 um, twice the tap's. phases at tt / ss / ff: duty 49.95 to 49.98 /
   51.29 to 51.38 / 49.25 to 49.26 %; 49.59 to 50.52 % over 10 samples.

14.3 order_det missed setup at the same crossing
   Its p latch's 0.6 um series pfets missed setup at ss, 1.71 V and -40 C,
   so rev pulsed every cycle and the oscillator bench read the wanted mode as
   reversed. Both are 1.2 um, which keeps d and clk loaded alike.

14.4 Loop unsettled at ss, 1.71 V, -40 C
   The spur bench could not settle the loop there: the pump's net charge
   stayed near -50 fC a cycle whatever the divider's lag. At the 0.597 V lock
   point the PMOS follower pair needed 1.1 V of source-gate voltage, its tail
   kept 26 mV and gave 48 of its 200 uA, and the NMOS pair is off that low,
   so dump sat 30 mV under out. In the make-before-break overlap the down
   switches, in triode at low out, join out to the 9 pF on dump, so the error
   on dump became charge on out, and the pump's gain fell to 0.20 mA
   (charge against a divider 40 ps early and late). The PMOS pair is now of
   low-threshold devices, its loads are four times wider, the NMOS pair's
   loads are long so that they copy their input, and the down switches are
   half as wide. Idle, dump is within 30 mV of out over 0.45 to 1.25 V at
   every corner and crossing (31.7 mV at ss, 1.71 V, 125 C, low
   passives); the gain there is 0.61 mA and the spur bench settles (-65.7
   dBc). The narrower switches cost charge at 0.45 V: 42.6 / 63.4 / 32.4 fC
   a cycle at tt / ss / ff in pump_lock, against -3.6 / 32.8 / -21.3 fC
   before, while at 0.85 V it fell to 7.6 / 29.2 / -4.7 fC.

14.5 Two crossing runs timed out behind the sign-off run
   The crossings ran at low priority beside the sign-off run, and the two
   vco runs at ss_cold and ff_hot_low passed their 30-minute limit before
   they finished. They were run again alone, and doc/crossings.csv was
   written from that pair and the first run's other 26.

14.6 Monitor decision lost at ss_cold
   In the monitor bench's run at ss_cold (slow process, 1.71 V, -40 C, high
   passives) the first decision of setting (0, 0, 1) stopped the bench: 1 ns
   after the clock q stood at -0.03 V while the StrongARM's set output stood
   at 1.71 V and its reset output at 0.004 V. The waveforms of the rerun with
   the comparator's nodes saved show the cause. The preamplifier's outputs
   differed by about 0.1 mV, the StrongARM's ly1 and ly2 fell together to
   0.8 V and parted only about 0.6 ns after the edge, because at -40 C on
   slow devices both halves of each cross-coupled inverter are barely on at
   that level. ls1 passed half supply 0.75 ns after the edge and hq 0.83 ns,
   and q had not risen at 1 ns, the end of the bench's read window. The
   circuit decided correctly. The
   window was the bench's own choice, while the logic clocks the comparator
   from the reference and samples q through sync2 on the next rising edge,
   and the output latch holds q after the StrongARM resets on the falling
   edge. The bench now reads for up to 0.5 ns less than the high phase
   (4.5 ns). The ss_cold run then finished: 0.232 degree, slowest decision
   1.203 ns, 130 runs, 388 CPU-s (monitor bench through the crossings'
   configuration, schematic). The "Too many iterations without convergence"
   line after each pause of the bench's runs is how ngspice reports a met
   stop condition, not a failure.

15 Sign-off run time
==============================================================================

Each cut below was run with ``signoff sim`` at one corner before and after,
on the schematic blocks and the extracted ring element, with the machine
shared by two other workers. A cut is kept only where every judged figure
agrees as printed.

15.1 Pump samples ran the DC currents and a cycle nobody read
   A mismatch sample of the pump bench is judged on static_offset_ps alone,
   but it ran the DC currents at both window ends for the gain ratio, whose
   row has no samples and which mixes two draws under mismatch, and a locked
   cycle after its last skew that was only printed. A sample now runs
   neither and prints no gain_ratio. Samples 1 and 2 at tt read the same
   charges to the last bit (static offset -15.241 and -16.143 ps, gain 1.729
   and 1.667 mA), for 33.5 and 37.4 CPU-s instead of 38.5 and 42.1.

15.2 Loop bench ran hold and lock_det for a model that never reads them
   The loop bench's model starts from set_state with hold low and does not
   read inwin, yet its block runs included the hold settling (3 us) and the
   lock detector's window, as the model bench needs them for the cold start.
   The model now takes the stand-ins that the spur bench already used (vmid
   0.47 vdd, hold 1 us, window 1 ns), and a unit test holds the step to them.
   At tt every printed figure is unchanged (lock_err_ps 11.5644,
   power_mw 53.9049, model_step_err_pct 2.8097, settling_step_err_pct
   2.2457). The two runs took 8 and 9 s of wall time before. The block runs
   took 82 and 77 CPU-s, and the bench 780 and 838 CPU-s, because its
   transistor run took 382 and 444 s on a machine more loaded the second
   time.

15.3 Pump in lock ran a cycle after its last skew for nothing
   The pump in lock is measured once in each of the loop, model and spur
   benches, and each reads only the skewed cycles and the reset pulse
   before them, so the locked cycle that followed the last skew was run
   and never read. The spur bench also ran the DC currents at its lock
   point twice. Both are gone: the transfer runs at tt had 4936 / 15981 /
   4916 time points in the model bench (0.683 / 0.880 / 1.012 V), 15963 in
   the loop bench and 9326 in the spur bench before, and 4394 / 15440 /
   4376, 15422 and 8785 after. Every
   printed figure of the loop, model and spur benches at tt is unchanged
   (bandwidth 3.6141 and 4.0330 MHz, jitter 0.6723 ps, lock time 14.690 us,
   small_step_err_pct 9.1593, ref_spur_dbc -80.4090). The benches took 342
   and 396 CPU-s (model) and 150 and 179 CPU-s (spur) because the machine
   was more loaded for the second runs, and their transfer runs took 58 and
   64 s (model, tuned point) and 34 and 35 s (spur) of wall time. The loop
   bench's block runs for the model took 77 CPU-s before and 65 after,
   though its settling run took 266 and 318 s on the same deck.

15.4 Refused runs from lock carried the spur bench's step
   Without mismatch every run from lock went on for 30 cycles after its
   20 ps reference step, and a refused run's step was thrown away. At ss the
   first run is refused (its cycle mean drifts 0.207 mV a cycle against
   0.200 mV), so its step cost about 70 CPU-s for nothing. The run now
   pauses before the step in an ngspice pipe session, the part so far is
   judged as the whole run would be (the window's closing edge is put one
   period on), and the step is resumed only for a run that would be
   accepted. The commands and the deck are those of the batch run, so an
   accepted run is the same run. A gate inside the deck on C1's charge alone
   would not have helped, because the refusal at ss is for drift and by
   3.5 %. Every printed figure is unchanged at tt (run 1 accepted, 150 and
   177 CPU-s for the bench) and at ss (ref_spur_dbc -65.3363,
   small_step_err_pct 7.5986), where run 1 took 99 CPU-s before and 26
   after and the bench 267 and 206 CPU-s. Mismatch samples 1 and 2 at tt,
   which run no step and so no session, print the same figures as before
   (ref_spur_dbc -67.7771 and -74.82 dBc).

15.5 Settling run's 20 ps step not settled at its printed precision (not cut)
   The loop bench's settling run (141 reference cycles, 73037 time points
   at tt) takes about a third of the bench. Its deck from the tt run was
   rerun alone with three other time grids. The table gives the settling
   figures and the largest change of a divider error after the 30 degree
   step, with ngspice's own CPU time.

   .. list-table::
      :header-rows: 1

      * - Time grid
        - CPU, s
        - settling_lock_err_ps
        - settling_offset_ps
        - Step response moved by
      * - 20 ps maximum (the bench)
        - 269
        - 11.6979
        - -11.5609
        -
      * - 40 ps maximum
        - 155
        - 15.9787
        - -15.7713
        - 13.05 ps (1.57 % of the step)
      * - 100 ps maximum, pwl corners every 40 ps around each edge
        - 189
        - 12.0994
        - -11.3717
        - 3.55 ps (0.43 %)
      * - 20 ps maximum, pwl corners every 20 ps around each edge
        - 413
        - 11.8062
        - -11.3514
        - 2.18 ps (0.26 %)

   The corners ran from 0.35 ns before to 1.2 ns after each reference edge,
   and from 1.18 ns before once the step had moved the divider ahead. Even
   the finer grid moves the figures by tenths of a picosecond, so the
   bench's own grid is not settled to the four decimals that the bench
   prints, and every coarser grid moves the judged figures (through the
   transistor run's starting state as well). The step was kept at 20 ps.

15.6 Pump bench ran wide skews and a locked cycle that no figure reads
   The pump's gain is fitted within +-20 ps, but each window end of a corner
   run went on to -100, +100, -300 and +300 ps, each with a locked cycle,
   and then to a locked cycle after the last skew that was only printed.
   The judged figures read only the cycles before these, so both are gone.
   The large-signal transfer is still measured by the model bench, which
   runs its wide skews from lock at its tuned point. A corner run now
   simulates 16 reference cycles at each end instead of 25 (8796 and 8768
   time points at tt against 13765 and 13735). At tt every small-skew
   charge, both DC currents and every printed figure agree to the last bit
   (gain_ma 1.6179, gain_ratio 0.8139, offset_fc -20.471, static_offset_ps
   12.653). The run took 119.3 CPU-s before and 65.5 to 86.0 after, with
   the machine more loaded for the later runs. The mismatch samples, which
   already ran no trailing cycle, are unchanged.

15.7 Oscillator bench over its budget at ss and ff (not cut)
   The oscillator bench took 198.7 CPU-s at tt, 226.2 at ss and 215.7 at ff
   against 200. The 32 band-table runs from rest take about 174 s at tt,
   each tuning run about 10 s (three at ss) and the tank 2 s. About 45 % of
   a table run's simulated time passes before the ring is armed (3.2 to
   6.3 ns at tt), and the frequency is read from the last four cycles before
   the run ends, 5.64 ns after arming, so no run can be shortened without
   moving the reading (note 16.10). No point is run twice, because the
   tuning walk takes its band ends from the table. Ending each run at the
   last edge read would save 2.2 % of the simulated time.

15.8 Spur bench on the kept band
   A corner runs no oscillator of its own, because the fit uses kept_point's
   curve, and the filter values and DC currents come from kept_point. The
   20 ps step is followed for 20 edges instead of 30: both loops peak by edge
   17 and the largest difference falls on edges 1 to 13 (edge 7 at tt, 13 at
   ss, 1 at ff), and at ff every figure printed the same with this cut alone.
   A mismatch sample reuses its first oscillator run when the band rule
   returns to that band. At tt the bench took 372 CPU-s, of which kept_point
   took 237 (172.6 before, on the walk's band), and a sample 62 to 80 CPU-s
   against 82 before.

15.9 Loop bench's settling run started from the model's lock
   The settling run started with cpo, C1 and vctrl at the lock point and the
   behavioural divider on the reference, so the divider's kit buffer (87 to
   138 ps over the corners) set its start error. That error charged C1,
   which then drained through R1 for the whole run: after 70 cycles C1 still
   sat 1.1 mV (tt) and 1.7 mV (ss) above the mean of cpo, and the offset
   still crept by about 0.07 ps a cycle. The run now starts from the model
   settled in lock on the fitted oscillator, with cpo at C1, and the divider
   placed for the buffer's delay and the reference's lag, which a 2 ns run
   of the same deck reads first. It lies within 0.6 ps over ten cycles after
   25 cycles, with C1 0.29 / 0.44 / 0.16 mV above cpo at tt / ss / ff. The
   model and the run differ most 22 to 30 cycles after the 30 degree step, so
   the run stops 40 cycles after it, and the bench fails if the worst
   difference lies within five cycles of the end. At tt the settling run
   took 133 CPU-s instead of 331; lock_err_ps moved from 13.1452 to 12.7593
   ps and model_step_err_pct from 2.9526 to 2.9235 %, because the transistor
   run now starts nearer the settled lock (the old run was still heading for
   the new state). The transistor run keeps its nine cycles after the step,
   since its difference from the model still rises at the ninth (24.0 ps at
   tt against the worst, 24.4 ps at the third), and it keeps its start from
   rest, because closing 20 ns earlier would read the open-loop drift during
   the start's vctrl kick.

15.10 CPU by bench before and after this step (ci_time open)
   The table gives each bench's CPU, the sum of the cpu_s lines of its runs,
   in the CI run of the landed main before this step and in the first CI run
   of this step on a clean clone (8 cores, every bench loaded at once). The
   second run still carried the monitor cuts of note 12.22, which were then
   reverted (note 12.23).

   .. list-table::
      :header-rows: 1

      * - Bench
        - Before, CPU-s
        - This step, CPU-s
        - Runs
      * - loop
        - 3368
        - 3559
        - 3
      * - monitor
        - 3665
        - 3010 (7 of 8 runs)
        - 8
      * - spur
        - 1626
        - 2228
        - 13
      * - model
        - 1915
        - 1883
        - 3
      * - phases
        - 1095
        - 1112
        - 13
      * - flow
        - 648
        - 760
        - 1
      * - vco
        - 664
        - 729
        - 3
      * - pump
        - 755
        - 664
        - 13
      * - band_switch
        - 199
        - 236
        - 3
      * - logic
        - 170
        - 295 (cocotb's own figure)
        - 1
      * - whole .ci/run
        - 14826 (4.12 CPU-hours)
        - 15701 (4.36 CPU-hours)
        - -

   The kept band costs 278 to 343 CPU-s a corner in each of the loop and
   spur benches, which the tuning walk (76 to 110 in the loop bench) and the
   spur's own stepped oscillator runs (18 to 49) did before, so the kept
   band alone added about 1300 CPU-s. The cuts of this step (notes 15.6,
   15.8, 15.9 and 16.9) took back about 1000. The three attempts on the
   larger costs were the kept band resolved once (note 16.9, kept, about 130
   CPU-s at tt in each of three benches), one start from rest a band for the
   resolved curve (note 16.10, not kept: 0.63 to 0.88 MHz off the readings
   from rest), and the monitor's runs (notes 12.22 and 12.23, about 20 % of
   its CPU, reverted after a decision run did not converge). Running every
   bench at once on 8 cores also raises each run's CPU: the loop bench took
   934 to 1103 CPU-s a corner alone with four other jobs and 1144 to 1250 in
   the CI run.

15.11 CPU by bench in the CI runs of the kit-device change (ci_time open)
   The table gives each bench's CPU, the sum of the cpu_s lines of its runs,
   in the passing CI run of the kept-band step and in two CI runs of the
   change that loads mon_xor's dummy inverter with two dummy quad gates, on
   clean clones of e468ae1 and db97db4 (8 cores, every bench loaded at
   once). Between e468ae1 and db97db4 only a unit test's condition, docs and
   pending text changed. Only the monitor's circuit changed against the
   kept-band step; the loop's lock error and power, the spur, the small step
   and the model's margins and lock time read the same in all three runs.

   .. list-table::
      :header-rows: 1

      * - Bench
        - Kept-band step, CPU-s
        - e468ae1, CPU-s
        - db97db4, CPU-s
        - Runs
      * - loop
        - 3467
        - 4436
        - 3242
        - 3
      * - monitor
        - 3978
        - 4100
        - 3563
        - 8
      * - spur
        - 2306
        - 2545
        - 2269
        - 13
      * - model
        - 1783
        - 2281
        - 1750
        - 3
      * - phases
        - 1128
        - 1279
        - 948
        - 13
      * - flow
        - 778
        - 719
        - 777
        - 1
      * - vco
        - 698
        - 796
        - 683
        - 3
      * - pump
        - 742
        - 694
        - 780
        - 13
      * - band_switch
        - 236
        - 205
        - 258
        - 3
      * - logic
        - about 295 (cocotb's own figure)
        - 248 (cocotb's own figure)
        - 227 (cocotb's own figure)
        - 1
      * - whole .ci/run
        - 16323 (4.53 CPU-hours)
        - 18098 (5.03 CPU-hours)
        - 15388 (4.27 CPU-hours)
        - -

   The two runs of the same circuits on this machine differ by 2710 CPU-s
   (the loop bench 1390 to 1610 CPU-s a corner in the first, 1017 to 1127
   in the second), so a run's CPU moves with the machine's state by more
   than the change's own cost; the monitor bench, the only one whose
   circuit changed, took 3563 CPU-s against 3978 in the kept-band step. All
   three runs are over the 3.0 CPU-hours that a two-core machine needs.

16 Loop gain on the kept band
==============================================================================

16.1 Bandwidth judged on the tuning walk's band through five points
   The model bench judged bandwidth and margin on the band of its tuning
   walk (the band whose lock point lies nearest mid-range), on a curve
   through four or five points, and not on the band that the search keeps.
   At ff_rc_high it evaluated band 12, locking at 1.037 V with 151 MHz/V,
   while the search keeps band 13, which locks at 0.815 V with 88 MHz/V.
   The bench now finds the kept band by a cold start of the model through
   the logic on the measured points at vmid, runs that band from rest on a
   grid 0.05 V apart or closer over its landing window (reaching one step
   beyond each end), decides the band again on that curve, and prints the
   gain, bandwidth and margin at every grid point inside the window, at
   both ends and at the lock point. The final cold start must keep the same
   band, or the bench fails.

16.2 Kept band changed with the resolved curve at ss
   At ss the first decision, on the walk's points, kept band 12, and the
   cold start on band 12's resolved curve kept band 13. At vmid (0.802 V)
   band 12 lies 16.7 MHz below the target and band 13 7.4 MHz above it, so
   the two 256-cycle counts (9.4 MHz each) read within one count of a tie,
   and the count phase moved with the curve's value at vmid. The bench now
   decides again on each resolved curve until the kept band repeats (at
   most three times), and the final cold start uses the same table, start
   time and bias time, so that its search sees the same counts.

16.3 Gain over the landing window before any design change
   With this rule the model bench printed the following (model bench of
   this step at tt, ss and ff, ``make crossings`` with the model bench at the
   crossings, extracted two-slice ring element, schematic pump and filter).

   .. list-table::
      :header-rows: 1

      * - Setting
        - Kept band
        - Landing window, V
        - Kvco, MHz/V
        - Bandwidth, MHz
        - Margin, degrees
      * - tt
        - 8
        - 0.682 to 1.013
        - 125.1 to 131.8
        - 3.68 to 3.97
        - 62.3 or more
      * - ss
        - 13
        - 0.643 to 0.961
        - 131.8 to 136.9
        - 3.51 to 3.98
        - 57.8 or more
      * - ff
        - 3
        - 0.727 to 1.055
        - 111.6 to 131.3
        - 3.26 to 4.14
        - 64.3 or more
      * - ss_cold
        - 12
        - 0.655 to 0.971
        - 94.1 to 181.0
        - 2.50 to 5.44
        - 53.9 or more
      * - ff_rc_high
        - 13
        - 0.683 to 1.099
        - 87.9 to 166.9
        - 2.58 to 4.76
        - 57.8 or more
      * - ff_hot_low
        - 4
        - 0.655 to 0.937
        - 127.9 to 134.7
        - 3.33 to 3.65
        - 63.6 or more
      * - ss_rc_low
        - 3
        - 0.656 to 0.942
        - 127.3 to 132.0
        - 3.65 to 4.02
        - 62.3 or more

   The three corners meet 3 to 5 MHz and 55 degrees over the whole window.
   At ss_cold and ff_rc_high the gain changes by a factor of 1.9 inside
   one landing window, and no fixed pump current holds both ends. At
   ss_cold the margin falls under 55 degrees once the loop crosses above
   about 4.9 MHz.

16.4 First spread of the varactor slices (not drawn)
   The cause (note 1.21) points at the gap between the two C-V steps. A
   third slice on the divider tap vd2 (5/7 vdd), with the gated slice at
   0.875 and the low slice at 0.75 of their first widths and the new slice
   at 0.25, was run on the schematic element. The design bench ring_swing
   (band 12, secants over 0.61 to 1.09 V) read a gain ratio of 1.26 at
   ff_rc_high and ss_cold against 1.56 and 1.63 before, but 1.17 and 1.18 at
   tt and ss against 1.10 and 1.12. The model bench on the schematic element
   gave 3.07 to 4.43 MHz and 61.4 degrees or more at ff_rc_high and 3.92 to
   4.09 MHz at tt. At ss_cold the kept band read 116 to 167 MHz/V, and the
   bench stopped at the pump's lone pulses (note 16.7). Scaled from the
   schematic's ss_cold run before the change, the loop would have crossed
   at about 3.1 to 5.2 MHz there, so the weights were moved further.

16.5 Middle slice grown (drawn)
   With the gated and low slices at three quarters of their first widths
   (w 30 um each, the low slice's coupling 0.48 pF) and the middle slice at
   w 22 um with 0.36 pF, ring_swing on the schematic read gain ratios of
   1.13 at ff_rc_high, 1.19 at ss_cold, 1.28 at tt, 1.30 at ss and 1.24 at
   ff over 0.61 to 1.09 V, and 1.06 to 1.23 over each corner's landing
   window. The element was redrawn (note 9.12) and signs off. The model
   bench on the extracted element, with R1 still 2.83 kohm, gave the
   figures below (kept band at each setting).

   .. list-table::
      :header-rows: 1

      * - Setting
        - Kept band
        - Kvco, MHz/V
        - Gain in lock, mA
        - Bandwidth, MHz
        - Margin, degrees
      * - tt
        - 7
        - 118.1 to 137.4
        - 1.66 to 1.73
        - 3.59 to 4.01
        - 61.0 or more
      * - ss
        - 12
        - 122.9 to 141.0
        - 1.27 to 1.39
        - 3.29 to 3.96
        - 57.5 or more
      * - ff
        - 2
        - 115.5 to 131.1
        - 1.90 to 2.08
        - 3.67 to 3.90
        - 64.7 or more
      * - ss_cold
        - 11
        - 128.4 to 140.2
        - 1.32 to 1.98
        - 3.34 to 5.24
        - 57.0 or more
      * - ff_rc_high
        - 12
        - 122.9 to 136.5
        - 1.41 to 1.48
        - 3.52 to 3.85
        - 60.9 or more
      * - ff_hot_low
        - 4
        - 125.0 to 136.3
        - 1.57 to 1.69
        - 3.25 to 3.73
        - 63.5 or more
      * - ss_rc_low
        - 2
        - 119.8 to 134.0
        - 1.77 to 1.91
        - 3.44 to 4.00
        - 62.2 or more

   The oscillator's gain now stays within a ratio of 1.17 inside every
   landing window. At ss_cold the pump's gain in lock rises from 1.32 to
   1.98 mA over the window (its DC current is 1.75 mA), so the loop still
   crosses at 5.24 MHz at the top of the window there.

16.6 R1 lowered to centre the unity gain (reverted)
   Over all seven settings the unity gain spanned 3.25 to 5.24 MHz, a ratio
   of 1.61, inside the 1.67 that the limits allow. Scaling R1 in the model on
   these runs' parameters gave 3.04 to 4.94 MHz at 0.93 times R1, so R1 was
   set to 2.63 kohm and the model bench run again at every setting. The
   pump's gain in lock at the top of the ss_cold window, measured with the
   filter in its deck, rose from 1.98 to 2.06 mA with the smaller R1, and the
   loop crossed at 3.14 to 5.12 MHz there (58.7 degrees or more), while
   ff_hot_low fell to 3.05 MHz and ss to 3.09 MHz. No R1 holds every setting
   while the pump's gain in lock runs from 1.33 to 2.06 mA over one window,
   and at 2.63 kohm the other six settings sat within 0.1 MHz of the lower
   limit, so R1 is back at 2.83 kohm. The ss_cold miss stays open with the
   pump.

16.7 Lone 10 ps pulses of the pump reversed at ss_cold (open)
   In the model bench at ss_cold on the schematic element of note 16.4, the
   kept band locked at 0.762 V, and there the pump's transfer gave -10.4 fC
   for a 10 ps lone up pulse and 42.4 fC for a 10 ps lone down pulse
   against about 17 fC from the DC current, so the bench refused the pulse
   table. The transfer is not monotone within 20 ps of zero skew at that
   point. It was not seen at the extracted element's lock points, and its
   cause was not examined.

16.8 Loop bench's settling run unsettled at ff with three slices
   In the CI run of the three-slice element the loop bench stopped at ff:
   its settling run (behavioural oscillator and divider, the walk's band 4
   locking at 0.647 V) moved 2.24 ps over the ten cycles before the 60th,
   against the bench's 2 ps. The errors had come down to 1.86 ps by cycle
   48, jumped to 3.12 ps at cycle 49 and to 0.38 ps at cycle 54, and read
   1.42 to 1.56 ps over the last six. The run now settles for 70 cycles
   before its step, and at ff its last ten errors then lie within 0.56 ps
   (loop bench at ff alone, stopped after its settling run). The loop bench still
   runs the band of its own tuning walk at each corner, not the band that
   the logic keeps (band 2 at 0.950 V at ff).

16.9 Kept band resolved twice at tt
   At tt the first decision, made on the tuning walk's points, kept band 8,
   because band 7 was read at vmid from its 0.45 V point and band 8 from a
   curve through 0.76 and 1.25 V, both about 0.8 MHz out, enough to turn the
   search's near tie between them. The cold start on band 8's resolved curve
   then kept band 7, so one resolved curve, a start and a cold start (about
   130 CPU-s) were thrown away in every bench that finds the kept band.
   Where neither band about the target has a point within 25 mV of vmid,
   both are now run at vmid before the first decision, and at tt the first
   decision keeps band 7. A band's grid is placed from the table decided
   before it, so the tt grid moved by about 1 mV: lock point 0.9536 to
   0.9535 V, bandwidth 3.5907 to 4.0141 against 3.5889 to 4.0141 MHz, lowest
   margin 61.029 against 61.025 degrees, lock time 14.620 to 14.610 us,
   jitter estimate 0.5544 to 0.5631 ps (model bench at tt before and after,
   extracted element). At ss and ff the first decision was already right and
   params.json is the same to the byte. The bench took 778.6 and 681.6 CPU-s
   at tt with the machine loaded alike.

16.10 Oscillator still settling when read from rest (not cut)
   One start from rest a band with vctrl stepped over the grid (alter and
   resume in one run) was tried for the resolved curve, at about 75 CPU-s a
   curve against 120. It read 0.63 to 0.88 MHz below the points run from rest
   at tt, ss and ff, and still 0.69 MHz below at tt 55 ns after each step.
   The coupled slices' gates charge through their 41 kohm bias resistors
   from about 1012 to 1036 mV over the first 130 ns of running, so a point
   read 8.5 ns after the start sits up to 0.9 MHz above the settled
   oscillator (about 5 mV of vctrl). The grid is still run from rest, which
   is how the benches' ring starts too; the offset stands as a hazard for
   any lock point read from rest and used long after the start.

16.11 Loop bench on the tuning walk's band (review G10)
   The loop bench and ``make loop`` took their band from the tuning walk,
   which keeps the band whose lock point lies nearest mid-range. At tt they
   ran band 8 at 0.762 V while the logic's search keeps band 7, which locks
   at 0.954 V, and at ff band 4 at 0.647 V against band 2 at 0.950 V. Both
   routes now take the band and its lock point from kept_point. The lock
   point is then refined by secant steps from rest on that band alone,
   seeded from the resolved curve, until the oscillator reads within 0.1 MHz
   of the target (one run at each corner). The bench prints band_kept,
   band_walk and band_2g4, and stops if the band bits of the transistor deck
   differ from the kept band. The table gives the loop bench's figures on
   the walk's band and on the kept band (runs of the bench alone at each
   corner, extracted element, schematic blocks).

   .. list-table::
      :header-rows: 1

      * - Corner
        - Band run (walk's band)
        - Lock point, V
        - lock_err_ps
        - power_mw
        - model_step_err_pct
      * - tt before
        - 8
        - 0.7622
        - 3.7577
        - 53.7971
        - 4.2955
      * - tt after
        - 7 (8)
        - 0.9535
        - 12.7593
        - 53.9327
        - 2.9235
      * - ss before
        - 12
        - 0.8236
        - 30.6309
        - 49.8414
        - 6.9951
      * - ss after
        - 12 (12)
        - 0.8236
        - 27.7576
        - 49.8425
        - 4.9085
      * - ff before
        - 4
        - 0.6469
        - 17.4862
        - 61.1641
        - 3.9116
      * - ff after
        - 2 (4)
        - 0.9497
        - 2.6309
        - 61.5887
        - 2.4524

   The counts read 24 in every reference cycle and the correction sign 1 at
   every corner before and after, and cp_ir_dev_pct is unchanged. ``make
   loop CORNER=tt`` on band 7 at 0.9536 V went from a 500.6 ps error to
   within 50 ps from the seventh reference cycle (overshoot -45.9 ps) and to
   25.33 ps over the last ten, against 11.8 ps on band 8; C1's tail still
   moves it by about 0.2 ps a cycle at the end (2055.5 CPU-s, 34 minutes).
