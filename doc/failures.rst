Design failures
===============

Each failure met during design, with its cause and the fix. Every figure is from schematic simulation,
unless it is said to be extracted: the block benches in bench/blocks, or ``signoff sim
signoff/dumtanh.toml BENCH --corner C`` of the bench and corner named. The notes before "Transconductor CM error after the bias split" were run on 2026-12-19,
the rest on 2026-12-20.

Bias core locked at slow_cold
  The first start-up device sat between the PMOS diode node (VBP) and the NMOS diode node (VBN). At
  slow_cold it held both at 0.54 V, where the PMOS mirror at 1.08 V of VSG and the NMOS diodes at 0.54 V
  balance at 0.1 µA. The release device never turned on, so the core stayed in this second state. The
  start-up device now pulls VBP to ground, which drives MN1 to a full VGS and releases the start-up.

Q common mode 190 mV low
  The error amplifier of the load common-mode loop ran its pfet input pair out of headroom into nfet diode
  loads. It was rebuilt with lvt devices, 4 µm mirrors and a wider pair.

Load common-mode loop unstable
  The loads' gates carry hundreds of picofarads and Q is a high-impedance node, so the loop had two
  low-frequency poles. A 3.6 pF capacitor from each Q node to VCTRL splits them.

DAC step off over supply and temperature
  With the replica driven from a divider of VDD, the step moved −11% at 1.62 V and −40 C and +14% at
  1.98 V and 125 C. The drive then came from a tap on a string from VCMF, and the step stayed within 3% at
  1.8 V and 27 C only. VCMF followed the constant-gm current, so the ``dac`` bench gave 0.875 mV at
  slow_cold and 1.264 mV at fast_hot. The replica is now driven by a current from the reference core
  through a resistor of its own (see "DAC step spread with the reference core").

DAC step off at the major carry
  With one device per binary group (fingers scaled), the step across the 31 to 32 carry was 12% off at the
  corners. Each group is now made of parallel unit copies (mult). The kit scales each device's mismatch draw
  by 1/√(l·w·mult), so a group still gets one draw of the right size for its area.

Noise at end codes
  At codes 0 and 63 the DAC's shared reference noise does not cancel, and the noise bench read 35.6 nV/√Hz at tt
  and 125 C against 29.0 at code 32. The unit-sink gate line now has an RC filter (210 kΩ, 3.6 pF, pole near
  170 kHz), which brings the end codes within 0.2 nV/√Hz of code 32.

Slow start-up of the transconductor
  The doublet's bias pin drove every tail and sink gate directly, about 0.8 nF, from 20 µA, so the sinks
  stayed off for 15 µs and the start-up run took 15.9 µs at slow_cold. The bias pin now feeds a small diode,
  and a ×10 mirror drives the large gate line. The worst settling time is 9.8 µs.

Tail headroom in the channel
  The DAC's replica string draws about 2 µA from VCMF, which pulled it from 0.92 V to 0.86 V at tt, and the
  doublet tails kept 6.6 mV at the ±400 mV input. VCMF now sits 0.4 V above the replica's VGS at 20 µA.
  The tails keep 64 mV at tt, still short of the 100 mV target (see the headroom table).

Bench: wrdata read as a function call
  In ngspice's control language a vector name followed by a space and an expression that starts with a
  parenthesis, such as ``vdd#branch (v(a)+v(b))/2``, is parsed as a function call. Averages are written as
  ``0.5*(v(a)+v(b))``.

Bench: file names with a variable
  ngspice reads ``$c.dat`` as the variable ``c.dat``. The per-code data files carry no extension.

Bench: return ratio of ota1 negative at DC
  The double-injection return ratio at ota1's output is −14.7 at DC. With ota1's output broken, the rest of
  the filter has a positive loop of its own (O1, R21, ota2, RF, A1, RQ), so the broken network has one
  right-half-plane pole. The closed channel is stable. The margin of such a break is read with the phase
  unwrapped from −180° (``measure::phase_margin_open_unstable``).

Bench: trim searched at the corner's supply and temperature
  The first trim bench ran its search at the corner's own supply and temperature (1.98 V and 125 C at
  fast_hot), while the trimmed rows are defined at 1.8 V and 27 C on each process corner. The DAC step then
  read up to 1.31 mV. The search now runs at 1.8 V and 27 C, and only the held code visits the extremes;
  the step reads 0.89 to 1.03 mV over the 15 dies.

Device width limit
  ngspice found no model for a single instance wider than about 1000 µm in total ("could not find a valid
  modelname"). The OTA's tail, PMOS tops and output capacitors are therefore equal parallel copies.

Transconductor CM error after the bias split
  With the doublet's tails and sinks moved to the reference core and the load CM amplifier left on the
  constant-gm core, the amplifier's balanced output no longer matched the load current that the doublet
  needs, and Q sat 55 mV under VCMQ at tt (``gain`` at tt). The amplifier's bias now comes from the
  reference core too, and Q sits within 8 mV of VCMQ at every corner at the operating point.

DAC step spread with the reference core
  The first cut of the reference core (PMOS mirrors 2 µm long, the VBE copy device sized like the PTAT
  pair) moved its I·R product by 9% between 1.62 and 1.98 V, and the ``dac`` bench step ran from 0.898 to
  1.036 mV. The DAC's own mirrors (unit sinks 4 µm long, replica loads 2 µm) added about 3% between the
  corners. The reference's mirrors are now 6 µm long, the VBE copy device is wider and its PMOS diode
  twice as wide so it stays saturated at 1.62 V and −40 C, RZ2 sets a flat temperature coefficient, and
  the DAC's unit sinks and replica loads are 8 and 4 µm long. The step now reads 0.956 to 1.036 mV over the
  five corners, inside the band of 0.952 to 1.045 mV that the ±10% step and the ±30 mV range allow
  together.

Reference current low at slow_cold
  The PTAT pair of the reference core held its two emitters equal through a second NMOS (MZ2) whose gate
  was the first's. At slow_cold (1.62 V, −40 C) MZ2 kept 72 mV of VDS against the diode's 0.59 V, and its
  drain-induced shift left ZB 5.2 mV under ZA: 12% of the 41.8 mV ΔVBE. The PTAT current read 12% low
  there and rose 12% from 1.62 to 1.98 V, which took the reference's I·R 3.7% under fast_cold's and the
  DAC's replica drive with it (hand runs of the bias cell: 96.7 mV at slow_cold against 103.1 mV at
  fast_cold). Longer NMOS (8 µm), longer or wider PMOS mirrors (12 and 3 µm), self-cascodes on both NMOS,
  and an ideal PMOS mirror each left 4.5 to 5.5 mV, so the NMOS's low VDS was the cause. MZ2 is gone: a
  five-transistor amplifier (lvt pair 40/4 µm, tail from the constant-gm core's VBN) drives the PMOS gates
  and holds ZA = ZB, and MZB feeds RZ1 directly. The PTAT current at slow_cold moves 0.6% from 1.62 to
  1.98 V, and the core settles from power-up in 3.5 µs at slow_cold with a tail 2 µm wide (6 µs at 1 µm).

IM3 cost of the sink degeneration
  Degenerating the fold sinks with 120 mV of res_high_po cut their noise and brought ``noise`` at slow_hot
  from 30.62 to 28.91 nV/√Hz, but the sinks then ran close to triode at the signal peaks and ``im3`` at
  slow_hot fell from −50.6 to −47.0 dBc. At 60 mV the figures were 29.19 nV/√Hz and −48.7 dBc. Once the
  filter's resistors were scaled down (below), the noise row had room, and the sinks are undegenerated
  again: ``noise`` at slow_hot reads 26.47 nV/√Hz.

Filter CM margin read from single breaks
  Each break of one OTA's CM loop left the other OTA's CM loop closed, and the closed loop took up part of
  the error, so the stability bench read 59.2° at tt and 37.7° at fast_hot while a 20 mV CM step rang with
  a decay of 7.2 and 3.15 per cycle (about 33° and 20° for a second-order loop). The two loops couple
  through the filter resistors with off-diagonal return ratios near half the diagonal ones. The bench now
  also breaks both loops together, in phase and opposed, and takes the least; the in-phase figure equals
  the worse eigenvalue of the 2×2 return-ratio matrix within 0.3° in development runs.

Filter CM loop under-damped
  The in-phase CM loop crossed near 30 MHz, beside the pole of the CM control gates (4 µm long) and the lag
  of the sense node. The CM gain was cut three times by splitting the error amplifier's load, and 1 pF
  capacitors across the sense resistors cancel the sense lag. The joint break reads 59° or more at every
  corner.

OTA headroom against the new VCMF
  With VCMF near 0.76 V at fast_hot the NMOS cascodes fell to −188 mV and the tail to −55 mV, and with
  VCMF near 1.04 V at slow_cold the cascode bias from a regular-VT diode overshot the tops by about
  100 mV, since the difference of the two thresholds does not track VDSAT. The NMOS mirrors run at a
  quarter of their former density, the NMOS cascodes are three times wider, and an lvt diode of the
  cascodes' own type sets PCAS (wide-swing bias).

Tail ratio slip in the OTA
  Widening the OTA tail without its diode raised it to 3.2 mA, starved the cascodes and pulled the filter
  output CM to 0.77 V at slow_cold in a development run. Every mirror of the OTA's bias pin now scales
  with its diode.

Filter noise
  The filter resistors gave 443 nV²/Hz at slow_hot, most of it from the second integrator's input
  resistors weighted by RF/RQ. Every filter resistor is 0.7 times its former value and the capacitors
  1.46 times larger, with more OTA gm.

Bench: every deck simulated twice
  In batch mode ngspice runs a deck's analyses once more after a ``.control`` section that has run them,
  unless the section ends with ``quit``. The gain run at tt took 112 s for its own run and 215 s in all,
  and each run printed ``No. of Data Rows`` twice because it was simulated twice. The gain, im3 and
  startup decks now end their control sections with ``quit``, and bench/cputime.tcl counts every
  transient analysis in a log.

Bench: ``make typ`` stopped at the first refusal
  ``signoff sim`` refused ``filter_cm_err_mv`` at 1.34 mV as a figure that seemed to lack its unit's
  prefix, exited 1, and the Makefile loop gave up on the remaining benches. The gain bench lists both CM
  errors in ``as_printed``, since they are printed in mV by design, and ``make typ`` now runs every bench,
  then names those that missed or failed and exits 1.

Switch gap at slow_cold
  At slow_cold the LO gate edges crossed near 0.6 V, under VCMQ plus the switch threshold (about 1.3 V),
  so both switch pairs were off for 32.9% of each LO cycle (the old ``open_ps`` counted the time under
  VDD/2 and read 36 ps). The last buffer stage is now skewed so that the gates cross high, and the
  switches are 12 µm wide instead of 24 µm, which halves the gate load. The gap is at most 8.8% of the
  cycle at every corner. A first, too strongly skewed buffer (a 4 µm PMOS driving a 36 µm last stage) left
  its middle node at 0.85 V and the gates stuck high at slow_cold.

IM3 with 12 µm switches
  The 12 µm switches doubled the quad's on-resistance, and with the quad static ``im3`` fell to −43.8 dBc
  at slow_cold and −45.1 dBc at slow_hot, under the −45 dBc row. The switches are 24 µm wide again, and
  VCMQ is 2/9 of VDD instead of 0.27 VDD, which gives the switches about 60 mV more overdrive and lowers
  the threshold that the gates must cross. At slow_cold this gives −49.2 dBc with a gap of 7.9% of the
  cycle (24 µm at 0.27 VDD gave −48.3 dBc and 12.3%; 18 µm at 2/9 gave −48.3 dBc and 6.5%).

Conversion gain against the switch gap
  Closing the gap costs conversion gain here: at slow_cold a gap of 32.9% gave −9.73 dB, 9.2% gave
  −10.90 dB, 4.1% gave −11.32 dB and overlap with the gates crossing at 1.55 V gave −14.0 dB. With both
  pairs on, the fold current is shorted across the quad, while a short gap parks it on the Q capacitance
  and delivers most of it later. The buffers are judged by ``conv_db`` together with the gap.

Layout: cells placed by their lower-left corner
  Magic's ``getcell`` placed a subcell by its lower-left corner, so the straps missed the devices and the
  nets floated in LVS. The scripts place each cell with ``getcell NAME child 0 0 parent 0 0``.

Layout: DRC of the kit's devices in arrays
  A via1 on the generator's 0.23 µm source and drain strips broke via.5a, wide metal2 bars needed 0.28 µm
  of spacing (met2.3b), and the MIM top-plate via3 pad sat within 1.34 µm of capm (capm.11). Metal1 is
  widened to 0.26 µm around each via, the bars are 0.3 µm apart, and the pad sits 1.7 µm off capm.

Layout: extraction with merged fingers
  Magic extracts every finger as a device of its own (2,834 in the doublet), and the Gm bench took 6.5 min
  on that netlist against 0.9 s with the fingers merged. ``ext2spice hierarchy off`` with merging dropped
  every resistor; the cell is now flattened, then extracted and merged, and the merged netlist keeps
  Magic's capacitance and passes LVS.

Schematic: pins inside wires
  In the redrawn doublet xschem joined a pin that lay inside a wire, which shorted BS to VDD, and a bus
  passing through a junction did not connect unless split there, which left DP and DN open. Both were
  found by comparing the sorted netlists before and after the redraw. Buses are now split at every
  junction and routed around pins.

Slow start of the OTA tops
  With the OTA tops nine times wider, their gate line carried about 450 pF and was charged by 50 µA, so
  the tops came up over about 10 µs. The CM control sinks followed them, and at about 16 µs at slow_cold
  the filter output CM swung by 0.36 V while the control node caught up; ``startup`` read 19.5 µs against
  the 20 µs row. The top diode now runs at 200 µA: 12.4 µs at slow_cold.

Doublet tails and IM3 at slow_cold
  IM3 at slow_cold improved with the doublet's current: 10% more in tails and sinks gained 1 dB and 20%
  gained 2.2 dB, mostly from the tails (the pairs' gm against the degeneration). More tail current at
  the same size cost tail margin at slow_hot (33 mV with 15% more). The tails are now 4000 µm wide (from
  3200) and carry 10% more current, which keeps 50.7 mV at slow_hot.

Layout: device names in the merged extraction
  The benches probe doublet and quad devices by their schematic names (fold and sink margins in ``gain``,
  the device table in ``headroom``), and an extracted netlist renumbers them. The merged extraction now
  gives each device its schematic name, with drain and source in the schematic's order. The first naming
  pass left the resistors unnamed because Magic writes a third terminal, the body, for res_high_po; the
  match now uses the first two nodes only.

Layout: quad Ron row against the old budget
  The core's quad_ron row was first set at the architecture's 60 Ω, the budget of 24 µm switches, and
  failed while the switches were 12 µm wide (147.1 Ω at slow_cold on the schematic). The switches are
  24 µm again (60.2 Ω), and the row bounds the drawn cell at 1.15 times its schematic.

Bench: a schematic run empties the extracted run's folder
  ``signoff sim ... --schematic`` writes into the same bench folder as the extracted run and empties it
  first, which wiped the headroom device table of an extracted run. The extracted case is run last.

Layout: mismatch of the merged devices
  The merged extraction wrote each device as one finger with ``m`` copies and no ``mult``. Copies made with
  ``m`` share one mismatch draw, and the kit scales that draw by ``1/sqrt(w·l·mult)``, so every drawn
  device carried the mismatch of a single finger. The mismatch dies then read raw offsets of −13 to
  −26 mV and ``carrier_leakage_held`` missed at 31.9 dB on slow_hot die 3 in a clean-clone run of
  commit 3831727. The merged netlist now writes ``mult`` beside ``m``; the same die reads
  a static output offset of −0.24 mV instead of −5.1 mV, and the 15 dies hold at least 50.4 dB.

Model bench: a sweep window past the written times
  The DC sweep's transient stopped at exactly 20 LO cycles, and ``wrdata`` writes 11 digits, so the last
  written time (8.3333333333e-09 s) fell short of the window's end and the DFT refused the window. The
  sweep now runs a quarter cycle longer than its window.

Model bench: a biquad fitted to the phasor bent Q
  Fitted to the complex ``.ac`` response up to 30 MHz, the biquad left 48% at tt: the filter lags a
  biquad by 2 to 5 ns, the right-half-plane zero of each integrator's OTA and capacitor, and the fit bent Q
  to follow the phase. The biquad is now fitted to the magnitude up to the specified 12 MHz corner
  (0.03% left at tt) and the phase left over is printed as a delay.

Model bench: hand reruns without signoff's start file
  Reruns of the bench command by hand read the kit without ``ngbehavior=hsa`` and gave a different
  filter (3.0 against 2.8 ns of delay, −63.5 against −65.6 dBc of filter IM3). Hand reruns now point
  ``SPICE_USERINIT_DIR`` at the ``.spiceinit`` that signoff writes.

Model fault: an overdamped filter that the fit cannot read
  The filter fault was first the first integrator's capacitors at one finger of six. That filter is
  overdamped (Q near 0.25): under 12 MHz it reads as one pole, the biquad fit found no second-order term
  and the bench stopped, which is a crash and no catch. The fault is the second integrator's capacitors,
  whose filter the fit reads (f0 27.5 MHz, Q 2.0, corner 40.9 MHz at tt), out of ``filter_corner``.

Filter distortion at cold: the OTA bias, the DAC rows and the impedance level
  With tones at 4 and 6 MHz the filter alone reads −50.9 dBc at the doublet gates at slow_cold, 12.6 dB
  over tt and 14 dB over its own figure at 0.4 and 0.6 MHz. The OTAs run from the constant-gm core,
  whose current goes as 1/(µ·R²): at slow_cold (cold mobility, high poly) it is about half of tt's, which
  halves the input pair's linear range while the output current that the filter asks of the OTA stays the
  same. Tried (commits 971123a and db8e631): three quarters of the OTAs' current from the reference core
  (a bandgap voltage over poly, within about 10% of tt at the slow corners) and a quarter from the
  constant-gm core, the same 17.9 µA at tt (34.50 mW). With less constant-gm current at slow_hot the OTAs'
  gm fell there, and the fitted corner with it to 8.39 MHz, under ``filter_corner``'s 8.49 MHz (model
  bench at slow_hot, ``signoff sim``); the integrating capacitors went to 30 × 30.9 µm a finger, for a
  12.00 MHz corner at tt and 8.60 MHz at slow_hot. The clean-clone ``.ci/run`` of commit ff34353 gave the channel's
  worst IM3 −51.67 dBc (−48.58 before), −50.68 dBc on the mismatch dies (−47.26), model agreement 0.43
  to 2.63 dB (missed at fast_cold and fast_hot only) and the filter 4.8 to 13.1 dB under the model. It
  failed two rows that had held: ``dac_step_corners`` at fast_hot (1.0514 mV, at most 1.045) and
  ``dac_range_corners`` at slow_cold (59.05 mV, at least 60). The input-referred DAC step divides by the
  filter's DC gain, which moved from 0.956 to 0.979 at slow_cold and from 0.980 to 0.955 at fast_hot with
  the OTAs' gain. Before, that spread ran against the DAC's own spread over the corners and kept both rows
  in; with the filter's gain flat the DAC alone would span about 1.10 times, more than the 1.097 that the two
  rows leave. Both commits were reverted.

  The DAC's own spread was then taken apart on hand runs of the ``dac`` deck at the five corners: the step
  times the filter's gain ran from 0.918 mV (slow_cold) to 1.004 mV (fast_hot), and 6.6% of it was the
  replica's drive, whose reference current read low at slow_cold (see "Reference current low at
  slow_cold"). With the reference's amplifier, the OTA bias above came back (commits 50fa058 and c94c405):
  the ``dac`` bench read 0.975 to 1.027 mV, inside the band. The model bench at the five corners
  (``signoff sim``, commit 3e9e06d's circuits) then gave the filter 4.7 to 13.2 dB under the model, short at
  slow_hot (4.7), slow_cold (6.2) and tt (8.0): its OTAs still drive the filter's resistors and
  capacitors directly, so each OTA's loop gain is only gm·R and the current it must deliver is the
  signal over R.

  The filter is now at 1.5 times its impedance: every resistor 1.5 times its value (lengths trimmed for
  the kit's end resistance) and the capacitors 1/1.5 of theirs, then 10.5% larger, since the OTAs' higher
  loop gain had raised the corner from 12.0 to 13.3 MHz at tt. A study of 1, 1.25 and 1.5 (model bench at
  slow_cold, tt and fast_cold, ``noise`` at slow_hot, ``stability`` at tt) gave the filter margin at tt
  8.0, 12.5 and 15.9 dB for 0.15 nV/√Hz of noise at slow_hot per step of 0.25 (27.34, 27.64 and 28.19
  nV/√Hz). With the capacitors 30 × 22.72 µm the model bench at the five corners gave the filter margin
  10.7 (slow_hot) to 20.3 dB (fast_hot) and the corner 8.61 to 16.49 MHz; 22.5 µm, drawn, centres the
  corner between the row's bounds. The filter's DC gain went from 0.95–0.98 to 1.01–1.03 with the higher
  loop gain, which moved the input-referred DAC step 5.5% low; RDD, the replica's drive resistor, is 43.95
  µm long in place of 41.25, and the ``dac`` bench reads 0.975 to 1.020 mV.

  That higher DC gain widens the doublet's swing at the ±400 mV instants: ``make headroom`` gives the
  doublet tail 47.3 mV at slow_hot, under the 50 mV aim. Tried: RI 13.39 µm long for a DC gain of 0.97 at
  tt, with RDD at 41.64 µm (``dac`` 0.979 to 1.024 mV). The worst IM3 improved by about 1 dB, but ``noise``
  at slow_hot rose from 28.21 to 29.52 nV/√Hz and the model's agreement at slow_cold from 1.90 to 2.01 dB
  (model bench at the five corners in build copies), so RI went back to 12.65 µm. Its headroom run was
  stopped before it finished and gave no figure.

Model agreement
  ``model_im3_agreement`` missed at slow_cold (2.95 dB), fast_cold (2.74) and fast_hot (2.17) in the
  model bench runs at every corner (doc/model.rst). Attempts:

  1. The model as the specification has it: biquad fitted to the ``.ac``, odd series fitted to 11 DC
     levels to ±450 mV with the LO running, carrier over cycles 1 to 20: 0.36 to 2.95 dB.
  2. The sweep itself: carrier over cycles 1 to 100 (0.03 dB of model IM3 at tt), reltol 1e-5 (0.11 dB),
     and the static curve in 2.5 mV steps against the fitted series at fast_hot (−55.52 against −55.51
     dBc). None moves the difference; the fit is not its cause.
  3. The filter's share, the largest at slow_cold (filter alone −50.9 dBc at 4 and 6 MHz, −65.5 dBc at
     0.4 and 0.6 MHz): the OTA's current split between input pair and folded branch, tried on the
     slow_cold two-tone run with the tail at 8, 9 and 11 units of 10 and the fixed sinks at 1, 2 and 3
     units. Every split read worse than the drawn one (−47.0 to −49.6 dBc of filter IM3), so none was
     kept.

  4. The OTA bias above, three quarters from the reference core: 0.43 to 2.63 dB in the clean-clone run
     of commit ff34353, missed at fast_cold and fast_hot only, and reverted for the DAC rows that it
     pushed out.
  5. The OTA bias again, with the reference core's amplifier: 0.99 to 2.63 dB (model bench at the five
     corners, commit 3e9e06d's circuits), missed at fast_cold (2.63) and fast_hot (2.20).
  6. The filter at 1.5 times its impedance, its own IM3 17 to 20 dB under the model's at the fast
     corners: 0.41 to 2.64 dB (fast_cold 2.64, fast_hot 2.46). Hand runs at fast_cold and tt split the
     difference. The static-quad channel swept at DC in 10 mV steps gives −55.98 dBc of two-tone IM3
     at fast_cold (−55.38 at tt) against −57.42 from the model fitted with the LO running (−55.26 at tt),
     so at fast_cold the quad held static compresses 1.4 dB more than with the LO running. The fold's
     output current (fold device less sink, P less N) is the same in both: at ±0.18 and ±0.36 V its
     ratio is 1.98981 held static and 1.98981 running (mean over cycles 1 to 20). The carrier per unit
     of that current rises from 61.01 to 61.08 Ω between 0.18 and 0.36 V with the LO running: the
     quad's commutation expands by 0.11% over the swing at fast_cold, which takes about a fifth off the
     channel's cubic term, and a static quad has no such term. The static two-tone run reads −54.79 dBc
     there (−53.85 at tt), a further 1.2 dB (1.5 dB at tt) over its own DC curve, the same in windows
     from 0.5 to 4.5 µs, so it is no settling; the filter's own products, added in phase, would be up
     to 1.0 dB of it at fast_cold and 1.5 dB at tt.

  7. The cross-coupled LO buffers and the merged extraction's area sums (commit a21a8b9's circuits,
     ``signoff sim signoff/dumtanh.toml model`` at the five corners): 0.05 to 2.45 dB (fast_cold 2.25,
     fast_hot 2.45). Holding Q's common mode with an ideal clamp does not bring the static two-tone
     toward the model (fast_cold −55.10 dBc without the clamp and −54.73 with it, fast_hot −52.68 and
     −51.11, hand runs), so Q's common mode is not what the DC sweep misses there.

  Cause: at the fast corners the running quad's conversion expands slightly with level while the quad
  held static converts linearly, so the transistors' static-quad IM3, the row's reference, is worse than
  the running channel that the model is fitted to; and the static two-tone adds products at 4 and 6 MHz
  that a DC sweep cannot see, the filter's among them.
  The row stays in ``signoff/pending`` with these figures.

Layout: junction areas of the merged devices
  Magic's merged extraction wrote one finger's drain and source areas on each merged device and
  multiplied them by its m, so fingers beside a dummy or at an array's edge set the whole device. Twins
  came out unequal (the doublet's XM3 with 1.45 µm² of source per finger against XM2's 0.725) and the
  quad's OUTP carried 11.40 µm² of junction against 14.88 µm² at OUTN, an imbalance that only the
  simulated netlist had. The merged netlist now takes each device's areas and perimeters as the sums
  over its fingers in Magic's unmerged extraction, divided by m: OUTP and OUTN carry 9.66 µm² each, as
  the unmerged netlist does (``tests/extract.test`` checks the sums). What moved, at tt, commit 17adbde
  (the sums alone) against 1c36028 (``signoff sim signoff/dumtanh.toml gain``, ``im3 --samples 0`` and
  ``trim --samples 0`` in clean clones): conversion gain −9.710 to −9.700 dB (the older figure from the
  clean-clone run of f7acc1d); static IM3 at codes 0, 32 and 63 −53.33, −53.83 and −53.36 to −53.28,
  −53.85 and −53.38 dBc; a die without mismatch trimmed to code 32 instead of 31, with 51.99 dB after
  trim and 51.07 dB held against 52.13 and 51.15.

LO buffers drawn: power and the switch gap
  The drawn buffer pair takes 3.41 mW at tt against 2.68 mW on its schematic, for the wires of its inner
  nodes (6.8 fF on each stage-1 output, 12.6 fF on each stage-2 output, extracted). The 33 fF wire
  capacitors on G came out, since the buffers abut the quad. The channel then took 34.92 mW at tt, and
  at slow_cold both switch pairs were off for 11.48% of the cycle, over the 10% row (``signoff sim
  signoff/dumtanh.toml gain``, commit eb0c2ad). The cross-coupled pair of the next note closes the
  gap to 0.76% and costs 0.54 mW: 35.46 mW at tt.

IM3 through the running LO
  With the LO running the two tones read −50.2 dBc at tt and −47.6 dBc at slow_cold on commit 1c36028,
  and −43.90 dBc at slow_hot with the drawn buffers (hand runs, doc/running_lo.rst), against −52.75 to
  −54.79 dBc from the static row. Cause: a stiff ideal gate drive (pulses behind 10 Ω) keeps every
  tested corner within 2.4 dB of the static row (up to 4 dB better at tt) whatever its gap, and a 200 Ω drive costs 3 dB,
  so the loss is in the buffers. Their skew, built from the PMOS against the NMOS of each stage, crossed
  at 0.95 V at slow_cold and 1.375 V at slow_hot; and Q's common mode carries 5 to 15 mV of the two
  tones' second-order products, which the running quad feels at ss. Attempts (doc/running_lo.rst):

  1. The gap at slow_cold closed by a stronger last PMOS, by VCMQ at 2/10 of VDD, and by both: at most
     1.05 dB (−49.83 dBc). Stages 1 and 2 twice as wide opened the gap to 16.9% (−47.25 dBc); stages 2
     and 3 twice as wide left the gates stuck, since stage 1 could not drive stage 2.
  2. Weak inverters cross-coupled between the chains' stage-2 outputs, so both last stages switch
     together: the crossing moved to 1.16 V at slow_cold and 1.31 V at slow_hot and IM3 rose by 0.4 to
     1.2 dB at every corner. Kept.
  3. On top of 2, the last stage's ratio both ways, every stage twice as wide, VCMQ at 0.25 VDD, and
     3.8 pF more at each Q: none better than 0.8 dB at slow_hot, and twice the drive costs 2 mW that the
     power row does not have. An ideal clamp of Q's common mode gives 1.8 dB at slow_cold and 3.4 dB at
     slow_hot; that is where the rest lies.

  The record at the five corners (doc/running_lo.rst, commit a21a8b9's circuits) reads 2.22 dB off the
  static row at tt, 4.44 at slow_cold, 8.43 at slow_hot (−44.32 dBc) and 2.72 at fast_hot, and 1.21 dB better than it at fast_cold;
  the item stands in ``signoff/pending``.

Noise estimate: white noise at Q
  The first estimate of the quad's folded noise assumed that the white current noise at Q reaches the
  load equally at every harmonic of the LO, and read 17.7 nV/√Hz at tt and 125 C, which added to
  ``input_nv`` would fail the noise row. Q's capacitance passes 2.4% of a current injected at Q at
  2·f_LO and 0.5% at 14·f_LO (``.ac`` in the noise bench), so the folded share is 0.35 nV/√Hz; the
  estimate now takes that transfer from the same run.

Mismatch dies at tt
  The five fixed-seed dies of the trim rows carry raw input offsets of only −1.14 to −0.50 mV at tt. A
  15-die run (``make trim CORNER=tt DIE=15`` on commit a21a8b9's circuits, outside CI, 36 minutes on a
  loaded 8-core machine) spreads them wider, and every die holds:

  ====  =========  ==========  ====  ============  ===========
  die   raw mV     before dB   code  after dB      held dB
  ====  =========  ==========  ====  ============  ===========
  1     −0.752     49.07       31    57.84         55.71
  2     −1.033     46.07       31    73.29         69.38
  3     −0.510     51.71       32    51.71         51.50
  4     −1.107     44.95       31    61.63         59.07
  5     −0.637     50.22       31    54.91         53.58
  6     −3.308     35.68       29    59.50         57.98
  7     0.303      57.67       32    57.67         56.45
  8     −1.954     40.38       30    64.43         63.08
  9     −0.512     51.65       31    52.78         52.52
  10    3.862      34.25       36    57.07         52.15
  11    −1.526     42.41       30    53.15         51.25
  12    −2.322     38.61       30    56.42         54.58
  13    1.774      41.00       34    64.50         64.92
  14    0.534      50.74       33    53.95         52.68
  15    1.625      41.84       34    54.89         51.17
  ====  =========  ==========  ====  ============  ===========

  The raw offsets have σ = 1.80 mV (the review's 12 seeds gave 1.67 mV), and the widest die (10, 2.1σ)
  holds 52.15 dB against the 33 dB row. Dies 1 to 5 have the seeds (1 to 5) of the sign-off's five dies.

Reference core held off by its own start-up at slow_cold
  With the bias drawn (extracted, 2026-12-21), the IM3 bench at slow_cold read −28.4 dBc: its operating
  point failed, and the transient that ngspice falls back on settled with the reference core off
  (ZPB at 1.39 V of 1.62, 4.5 mA of supply against 14.9 mA). That state is a DC solution of the channel
  (an operating point with rshunt = 1e12 finds it; the schematic's operating point had found the other
  one). Cause: with the core off, ZGA floats at 0.72 V on its diode and the PNP's VBE, enough to turn
  the start-up's MZS2 (W 1, L 0.5) on against its 0.42/8 pull-up, so ZSX sits at 0.57 V and MZS3
  cannot pull ZPB down against the amplifier's load. Fix: MZS2 at L 4, eight times weaker; with the
  core on ZGA is 1.42 V and MZS2 still holds ZSX at 13 mV, and the off state is no longer found.

Narrow units' bulk off the ring
  Three blocks' scripts met it apart: in a unit narrower than its three anchors, ``unit_mos`` put the
  bulk anchor beyond the guard ring's metal1, which left the bulk stub floating (the OTA's first DRC
  gave 75 met1.2 errors at MLA and MLB). Fix: ``unit_mos`` in ``layout/draw.tcl`` runs the ring's
  metal1 out to the anchor, and puts one via on each strip of a one-finger unit too narrow for the
  drain and source bars.

Odd unit counts dropped by the centroid
  The filter's planted fault, a schematic that leaves C21 and C22 at one unit, drew no unit of them
  at all: ``centroid`` hands out half of each count to point-mirrored pairs, and half of one is none.
  Fix: ``centroid`` refuses an odd count. The mirrored array drawn after it has a fixed map that
  refuses any other count at its build, which the sign-off's fault check counts as no catch (the
  clean-clone run of commit 1386868); the fault now leaves the second integrator's input resistors at
  a third of their length, which the drawn filter follows (corner at tt 25.8 MHz).

Drawn devices against their schematic's fingers
  The extraction writes each device as M copies of one finger where the schematic gives one device of
  nf fingers, and the kit's models give the two a few percent apart: the filter's bias currents from
  the drawn bias read 3.2% low (17.9 against 18.5 µA at tt, into 0.6 V) and the load CM amplifier's
  DC transfer with only its own diode as load 5% low (0.543 against 0.570), and a schematic rewritten
  as one-finger copies gives the drawn figures within 0.6%. Not a
  layout fault; the channel's rows are judged on the drawn form.

Filter corner pulled down by its drawn wiring
  With every block drawn (the clean-clone sign-off of commit 9da213a), the model bench's fitted corner
  read 8.4875 MHz at slow_hot against the row's 8.49 (11.71 at tt, 16.11 at fast_cold; 8.696, 12.05
  and 16.66 with the schematic filter). Cause: about 0.37 pF of wiring between each integrating
  capacitor's two nets (A1N–O1P 372 fF) beside its 8.2 pF. Fix: the units at 30 × 21.8 µm in place of
  30 × 22.5; the model bench then reads 8.78 MHz at slow_hot, 12.11 at tt and 16.67 at fast_cold, and
  the drawn filter alone 12.17 MHz at tt (11.76 before, 12.10 for its schematic).

Filter IM3 with the filter drawn
  The same sign-off read the filter's own IM3 margin under the model at 8.78 dB at slow_hot and 9.14
  at slow_cold, against the row's 10 (10.53 at slow_hot with the schematic filter). With the
  capacitors resized it reads 9.08 and 9.50; the schematic filter in the same drawn channel reads
  −63.99 dBc and 10.73 dB at slow_hot, the drawn one −62.37 dBc (``signoff sim`` of the model bench
  with and without the filter's layout key). Not yet isolated: the filter-level wiring adds about
  0.6 pF at each OTA output and 0.28 pF at each virtual ground besides the integrating couplings, and
  the OTA's devices are simulated as one-finger copies. It stands in ``signoff/pending``.

Operating point with the drawn bias
  With the bias drawn, the channel's operating point at fast_cold no longer converges by gmin or
  source stepping and ngspice falls back on its transient operating point, which is not unique to a
  netlist's capacitances: the dac bench read 1.098 mV of step at fast_cold on commit 9da213a (the
  row allows 1.045) and 0.980 mV after the filter's capacitors alone were resized, while with the
  bias's schematic every operating point converges by gmin stepping and reads 1.017 mV. Writing the
  drawn resistors under the schematic's generic model leaves one of the five operating points on the
  fallback. Not mended yet; the item stands in ``signoff/pending``.

Still open
  At ff, 1.62 V and 125 C, a crossing outside the locked corners, ota2's PMOS cascodes reached −6.8 mV of
  VDS − VDSAT and the doublet tails 41.8 mV at the ±400 mV instants (doc/crossed_corners.rst). With three
  quarters of the OTAs' current from the reference core and the reference's amplifier they reached 49.8
  and 47.6 mV (``signoff sim bench/crossed/crossed.toml headroom --corner ff_low_hot``, commit 1a2271e's
  circuits); with the filter at 1.5 times its impedance, whose DC gain rose from 0.95 to 1.02 and widens
  both swings, 37.7 and 40.1 mV (commit 7d6deda's circuits), under the 50 mV aim. Raising the cascodes'
  bias would take the room from the OTAs' top devices. It stands in signoff/pending.
