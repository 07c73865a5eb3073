Design review
=============

The plan was reviewed twice before design, by reading and hand calculation only. Each case below was
worked through against the plan; the last column names the test or run that now covers it. Cases R1 to R13
come from the first review and cases S1 to S5 from the second. Cases L1 to L7 come from the review of
the first transistor landing, and cases B1 to B6 from the review of the revised bias before it was built.
Cases M1 to M3 were found by the model bench's runs (doc/model.rst), not by reading. Cases L8 to L13
come from the review of the corner, core and model landings, which also ran circuits.
Severity is that of the failing case had the plan been built unchanged.

.. list-table::
   :header-rows: 1
   :widths: 5 40 9 26 20

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - R1
     - At slow_cold and full swing, with the quad on the doublet drains, the tail under the wide device
       keeps about 40 mV and the wide input device enters triode at the positive peak. No input common
       mode satisfies both, and the switches forbid a higher drain level.
     - serious
     - PMOS common-gate fold between D and Q with NMOS sinks at Q; VCMF one lvt VGS plus 0.3 V above
       ground; margins checked at the full-swing instants.
     - ``make headroom`` (doc/headroom.rst, five corners); ``im3`` at every corner
   * - R2
     - At slow_hot the filter resistors, ota1's noise gain and 10 mS OTAs give 32.8 nV/√Hz before 1/f
       noise, over the 30 nV/√Hz row.
     - serious
     - R = 1.2 kΩ, larger OTA gm, every signal-path current source at least 4 µm long, budget made at
       slow_hot.
     - ``noise`` at every corner at 125 C
   * - R3
     - The noise bench read the output at the 100 Ω load, whose own noise then appeared as 5.9 nV/√Hz at
       the input.
     - moderate
     - The load and the bench source resistors are noiseless in ``.noise``; the load's share is computed
       apart.
     - ``noise`` prints ``load_nv`` beside ``input_nv``
   * - R4
     - ota1's offset reaches the input 3.8 times, and a DAC unit current from the constant-gm core moves
       the step by 36% at 125 C, so a 2σ die holds only 30 dB.
     - serious
     - DAC unit current from a scaled replica of the doublet, so the step follows Gm; large OTA input
       devices; raw offset budget of 4.5 mV σ.
     - ``trim`` prints the raw offset and ``dac_step_mv`` of every die and ``held_db`` on 15 dies; ``dac``
       (``make corners``) prints the step at every corner
   * - R5
     - IM3 shares add as amplitudes; the DC sweep cannot see the filter's distortion; an exact fit to
       seven levels turns small amplitude errors into 1.6 dB of IM3.
     - serious
     - Amplitude-sum budget; least-squares fit over 11 levels; carrier phase against the LO in the same
       run.
     - ``model`` prints ``fit_rms_uv``, ``im3_error_db`` and ``filter_im3_margin_db`` at every corner
   * - R6
     - With finite OTA gain the biquad loses 0.7 dB and a fifth of its corner; each OTA's own loop
       crosses near 1 to 2 GHz on parasitics.
     - moderate
     - R and C set against the transistor ``.ac``; loss booked in the gain budget; explicit OTA output
       capacitors.
     - ``stability`` at every corner; ``f0_mhz`` belongs to the model bench (pending)
   * - R7
     - The trimmed carrier and the IM3 products lie below ngspice's default tolerance on nodes that carry
       LO spikes.
     - moderate
     - reltol 1e-4, vntol 1 µV, 1 ps maximum step and uniform resampling in every carrier run.
     - ``make reltol`` (doc/reltol.rst): a tt die without mismatch and ``im3`` at reltol 1e-4 and 1e-5
       differ by 0.001 dB or less
   * - R8
     - The DAC outputs shared a name with the channel inputs, so the two would have been one net and the
       step 0.22 mV.
     - moderate
     - Inputs INP and INN; internal nets F, D, Q and G; the DAC sits at D.
     - ``dac_step_mv`` about 0.95 mV at tt (``trim``, ``dac``)
   * - R9
     - The trim verified against its own fit: a −35 mV die, a 3 mV floor and a flat response all passed,
       and a negative fitted floor raised a Tcl domain error.
     - serious
     - Fail on a vertex outside −0.5 to 63.5, on a fitted step 50% off, and unless the final code is 40 dB
       below the converted level; a negative fitted floor is taken as zero.
     - tests/trim.test with the cases beyond_range, flat_response, floor_3mv and negative_floor
   * - R10
     - A 100 mV input common-mode error and 0.8% resistor mismatch move the trimmed offset by 0.7 mV σ.
     - moderate
     - The VCM pin gives the input common mode; every bench drives INP and INN around it.
     - Every bench deck
   * - R11
     - Inverters with a fan-out of 3 give slow edges at slow_cold, both switches are open for part of each
       edge, and Q floats.
     - moderate
     - Edge target of 60 ps at slow_cold; the fold gives the switches about 0.25 V of overdrive.
     - ``gain`` prints the gate edges, the open time and the smallest VDS − VDSAT of sinks, fold devices and
       switches over the LO cycles, at every corner
   * - R12
     - DAC INL of 0.1 code at the major carry, a null 0.55 code above 32 and a 0.1 code floor: the vertex
       rounds to 33, which measures worse than 32, and a good die is rejected.
     - moderate
     - When the rounded vertex measures worse than the best spread code, its neighbours are measured and
       the lowest measured code is kept.
     - tests/cases rounding_review and rounding_inl. With the review's exact numbers the fitted vertex is
       32.499 and rounds to 32 directly; a null at 32.57 is the nearest case that reaches the neighbour
       search, and it returns 32 too.
   * - R13
     - The CI estimate left out the model bench, its fault's rerun and the DAC rows' trim executions.
     - moderate
     - The DAC rows share the trim dies; CPU time recorded per bench.
     - ``.ci/run`` prints the CPU time of each bench (bench/cputime.tcl)
   * - S1
     - The noise row ran only at code 32, where the DAC's shared reference noise cancels. At an off-centre
       code the reference noise appears many times and can add about 30 nV/√Hz at the input.
     - serious
     - Noise is taken at codes 0, 32 and 63 and the worst is the figure.
     - ``noise`` prints each code and the worst as ``input_nv``
   * - S2
     - Constant-gm bias shrinks the fold sinks at cold while the signal current stays, so the fold device
       cuts off at full swing, worse at end codes.
     - serious
     - Fold sinks raised to about 1.6 mA; the minimum fold current is in the headroom table; IM3 at codes 0,
       32 and 63.
     - ``make headroom`` (``fold_min_ua``); ``im3`` prints each code
   * - S3
     - A 1 µs supply ramp can start the bias core through the mirror capacitance even with a dead start-up
       branch, so the start-up run proves nothing.
     - moderate
     - A second copy at full, steady supply starts with its core held at zero current and is released.
     - ``startup`` prints both settling times and the worse as ``settle_us``
   * - S4
     - A replica of one doublet pair carries its built-in offset, so the DAC step drifts 17% over supply
       and temperature.
     - serious
     - The replica holds both opposed pairs, so their offsets cancel.
     - ``dac`` (``make corners``) prints the step at every corner
   * - S5
     - VCMF cannot give both the doublet tails and the OTA outputs 100 mV of margin at the slow corners.
     - moderate
     - The OTA tops, cascodes and sinks are in the headroom table. VCMF is now one lvt VGS plus 0.38 V of
       the reference current times poly, the OTA cascodes have a wide-swing bias and the doublet tails are
       wider: every device kept at least 53 mV at every corner on the extracted core. With the filter at
       1.5 times its impedance and a DC gain of 1.02 the least is 47.3 mV (a doublet tail at slow_hot), and
       at the crossing ff, 1.62 V and 125 C ota2's cascodes reach 37.7 mV and the tails 40.1 mV
       (signoff/pending, crossed_headroom).
     - ``make headroom``
   * - L1
     - The DAC replica was driven by a tap on a string from VCMF, which followed the constant-gm current:
       the step read 0.875 mV at slow_cold and 1.264 mV at fast_hot, the range ±27.6 mV at slow_cold, and
       a die near the edge of the range would drift about 7 mV over supply and temperature. The five
       mismatch dies have raw offsets under 3 mV and cannot show it.
     - serious
     - The replica is driven by a current from the new reference core through a resistor of its own, from a
       copy of the VCMF generator inside the DAC, so the drive is a poly ratio times a bandgap voltage.
     - ``dac`` in the sign-off at every corner (rows dac_step_corners, dac_range_corners); ``trim_edge``: a
       25 mV die trimmed and held on each process corner (rows edge_leakage_trimmed, edge_leakage_held)
   * - L2
     - At slow_cold the gate edges crossed near 0.6 V while a switch conducts only above about
       VCMQ + VT (1.3 V), so both pairs were off about a third of each LO cycle; ``open_ps`` counted the
       time under VDD/2.
     - moderate
     - The last buffer stage is skewed so the gates cross high, and VCMQ is 2/9 of VDD, which lowers the
       threshold that the gates must cross. The gain bench measures against VCMQ plus the switch's
       threshold at the operating point.
     - ``gain`` at every corner: ``nonconducting_pct`` at most 7.8%, at slow_cold (row switch_gap)
   * - L3
     - Gate feedthrough arrives about 90° from the converted carrier and the DAC cannot cancel it; 1.5 to
       2 fF of unbalanced GP/GN-to-OUT coupling would use up the 40 dB trimmed limit, and the symmetric
       schematic cannot show it.
     - moderate
     - The quad is drawn as a cross-quad with GP and GN as a symmetric pair shielded by VSS from OUTP
       and OUTN.
     - ``signoff extract signoff/core.toml mixer_quad``: the differential imbalance of the four gate-to-output
       couplings is −0.003 fF (README); the trim rows run on the extracted core
   * - L4
     - The carrier runs' 1 ps maximum step fixed the step count, so the reltol comparison said nothing
       about time-step error, and the trim dies took 94% of about 250 CPU-minutes.
     - serious
     - 1, 2 and 4 ps compared on one tt die and the gain bench: no figure moved more than 0.002 dB, and the
       runs used 4 ps. Rerun with 8 ps added on the extracted core: 0.008 dB at most, and the runs use 8 ps
       (19% fewer trim time points). The decks also ran their transient twice (batch mode without
       ``quit``); they no longer do.
     - ``make timestep`` (doc/reltol.rst); ``make check`` prints the time points of every bench
   * - L5
     - Fold current at cold, VCMF headroom, the DAC step and power (17 to 57 mW) all followed one
       constant-gm core.
     - serious
     - A reference core whose current is a bandgap voltage over res_high_po feeds the doublet, the load
       CM amplifier and the DAC, so the tails and sinks scale with the signal current; VCMF is one lvt VGS
       plus 0.38 V of that current times poly; the OTAs stayed on the constant-gm core, and now take three
       quarters of their current from the reference (M1).
     - ``make headroom`` (least fold current at every corner); ``im3``, ``dac`` and ``gain`` at every corner
   * - L6
     - Every xschem leaf was a grid of devices joined only by net labels.
     - moderate
     - The drawn cells (doublet, mixer_quad) are drawn as circuits with wires. Not yet fixed for ota,
       lowpass_filter, load_cmfb, offset_dac, lo_buffer and bias, which are redrawn with the datasheet.
     - the schematics of the drawn core
   * - L7
     - A 20 mV input CM step made the filter's output CM ring at about 30 MHz, decaying 3 and 9 times per
       cycle at fast_hot and tt (near 20° and 35°), while the break-point bench read 37.7° and 59.2°.
     - moderate
     - The step was right. Each OTA's CM loop sees the other's output CM through the filter resistors at
       about half its own loop gain, so breaking one loop while the other stays closed read high. The
       bench now also breaks both together, in phase and opposed (the in-phase figure equals the worse
       eigenvalue of the 2×2 return-ratio matrix within 0.3°), and takes the least. The CM gain was cut
       three times and 1 pF sense capacitors cancel the sense lag: the joint break reads 59° or more.
     - ``stability`` at every corner: ``filter_cm_pm_deg`` beside the closed-loop step
       (``filter_cm_step_decay``, ``filter_cm_step_pm_deg``)
   * - B1
     - The op-amp-less reference core at ss, 1.62 V and −40 C: VBE 0.83 V, the diode-connected NMOS 0.6 V
       with body effect and the PMOS diode 0.67 to 0.79 V leave the side-A PMOS 0.18 V and the second
       NMOS 0 to 0.12 V of VDS.
     - serious
     - First built without an amplifier (wide weak-inversion devices, PMOS 96/6 µm, NMOS 160/4 µm): the
       second NMOS (MZ2) kept 72 mV of VDS at slow_cold against the diode's 0.59 V, and its drain-induced
       shift left ZB 5.2 mV under ZA, 12% of the 41.8 mV ΔVBE, so the PTAT current read 12% low there and
       rose 12% from 1.62 to 1.98 V. Matching the two NMOS drains (cascodes, longer devices) or an ideal PMOS
       mirror did not remove it (hand runs). MZ2 is gone: a five-transistor amplifier (lvt pair 40/4 µm,
       tail from the constant-gm core) drives the PMOS gates and holds ZA = ZB, and MZB feeds RZ1 directly.
       At slow_cold the PTAT current moves 0.6% from 1.62 to 1.98 V and I·R matches fast_cold within 1%.
     - ``dac`` and ``startup`` at every corner; bench/blocks/ref_loop.tcl
   * - B2
     - A second stable state: in the plan's core the resistors R2 carry the whole current below about
       4 µA at ss and −40 C, the return falls under 1 there, and the start-up has already let go.
     - serious
     - The core was built without R2 across its sides: a PTAT pair (Q1 against R1 and eight Q2) and a
       separate branch that copies VBE onto RZ2. With the amplifier, ZB − ZA is negative at every forced
       current under the operating point (−17 to −70 mV from 1 nA, or from the least current the sweep
       reaches, up to 2 µA), so the amplifier pulls the gates down until the one operating point. The
       start-up releases on the core's gate as before.
     - bench/blocks/ref_loop.tcl at ss and ff, 1.62 and 1.98 V, −40 and 125 C (kit sections, typical
       poly): one sign change each, at 3.5 to 5.9 µA; ``startup`` from zero current at every corner
   * - B3
     - The core's current over supply and corner moves the DAC step from 0.82 to 1.05 mV.
     - serious
     - Mirrors 6 µm long, the VBE copy device kept saturated, RZ2 chosen for a flat I·R, DAC mirrors 4 and
       8 µm long, and the PTAT pair held by an amplifier (B1), which took the PTAT current's change from
       1.62 to 1.98 V at slow_cold from 12% to 0.6%. The replica's drive resistor follows the filter's DC
       gain (doc/failures.rst).
     - ``dac`` at every corner: 0.975 to 1.020 mV (clean-clone run of commit 7d6deda)
   * - B4
     - A step within ±10% of 0.95 mV allows 0.855 mV, but ±30 mV of range over 63 steps needs 0.952 mV.
     - moderate
     - The step is centred near 1.0 mV at tt and held within 0.952 to 1.045 mV, and the range is a row of
       its own beside the step row.
     - ``dac``: rows dac_step_corners and dac_range_corners
   * - B5
     - With VCMF at one lvt VGS plus 0.38 V, the doublet tails keep 28 mV at slow_hot and 15 mV at
       fast_hot at full swing, and raising VCMF breaks ota2's cascodes.
     - serious
     - VCMF set from both limits at the worst corners (I·R_cm 0.38 V), the OTA cascodes on a wide-swing
       bias, the tails' current scaled with the poly like the signal.
     - ``make headroom``: every device at least 50 mV at every corner (doc/headroom.rst)
   * - B6
     - The DAC's drive resistor takes its current from the VCMD generator, so VCMD and the replica sit about
       110 mV under VCMF and the replica's tail runs into triode.
     - moderate
     - The DAC's PMOS supplies 25 µA: 20 µA for the generator and 5 µA for the drive resistor, so VCMD stays
       within 30 mV of VCMF.
     - ``dac`` at every corner
   * - M1
     - The headroom sweep is DC, where the filter's band-pass node hardly moves. With tones at 4 and 6 MHz
       the filter alone reads −50.9 dBc at the doublet gates at slow_cold, 14 dB over its figure at 0.4 and
       0.6 MHz, since the constant-gm bias runs the OTAs at about half of tt's current there.
     - serious
     - The OTAs take three quarters of their current from the reference core (held at slow_cold by the
       reference's amplifier, B1) and the filter runs at 1.5 times its impedance, so each OTA delivers
       two thirds of the current with more loop gain. The DAC's replica resistor follows the filter's
       flatter gain (doc/failures.rst).
     - ``model`` prints ``filter_im3_dbc`` and ``filter_im3_margin_db`` at every corner
   * - M2
     - The filter lags a biquad by 2 to 5 ns, the right-half-plane zero of each integrator's OTA and
       capacitor, so a biquad fitted to the complex response bends Q to follow the phase.
     - moderate
     - The biquad is fitted to the magnitude up to 12 MHz and the phase left over is printed as a delay.
     - ``model`` prints ``filter_fit_err_pct`` and ``filter_excess_delay_ns`` at every corner
   * - M3
     - With tones at 0.4 and 0.6 MHz the static-quad channel reads 1.7 to 1.9 dB worse IM3 than the model,
       whose sweep runs with the LO running, at the fast corners.
     - moderate
     - Not mended. At fast_cold the static-quad DC transfer is 1.4 dB more compressive than the running
       one and the static two-tone a further 1.2 dB over its own DC curve (hand runs, doc/failures.rst);
       ``model_im3_agreement`` stands in signoff/pending with its attempts.
     - ``model`` prints ``im3_error_db`` at every corner
   * - L8
     - The five fixed-seed dies of the trim rows had raw input offsets of −1.15 to −0.48 mV, while 12
       seeds at tt gave σ = 1.67 mV, so no signed-off die carried an offset beyond about 0.4σ.
     - moderate
     - A 15-die trim at tt outside CI, each die's raw offset beside the σ.
     - ``make trim CORNER=tt DIE=15``, recorded in doc/failures.rst (mismatch dies at tt)
   * - L9
     - ``im3_mismatch`` ran at slow_cold as the worst corner, but the nominal runs put slow_hot and
       fast_hot lower.
     - moderate
     - The row runs at slow_hot, the worst nominal corner (−51.34 dBc at code 0 against −52.92 at
       slow_cold, ``signoff sim signoff/dumtanh.toml im3`` on commit eb0c2ad's netlists).
     - ``im3_mismatch`` at slow_hot
   * - L10
     - The reference core's amplifier loop had no stability figure.
     - moderate
     - The stability bench breaks it at ZPB (the amplifier's output devices moved to a net of their own,
       voltage and current injection): 88.6° to 92.3° over the five corners, 28 to 39 dB of loop gain.
     - ``stability`` prints ``ref_pm_deg``; own row ``ref_loop_margin`` (≥ 45°) at every corner
   * - L11
     - The merged extraction kept one finger's junction area and multiplied it, so twins came out
       unequal and the quad's OUTP carried 11.40 µm² of junction against 14.88 µm² at OUTN.
     - moderate
     - Each merged device's areas and perimeters are the sums over its fingers from Magic's unmerged
       extraction, divided by its m. OUTP and OUTN now carry 9.66 µm² each, as the unmerged netlist
       does; the doublet's XM2 and XM3 carry 139.2 and 174.0 µm² each.
     - ``tests/extract.test``; gain, im3 and the trim in the sign-off (doc/failures.rst, junction areas)
   * - L12
     - Through the running LO the two tones read −50.2 dBc at tt and −47.6 dBc at slow_cold, 3.7 and
       6 dB worse than the static row, while the row and the model hold the quad static or settled.
     - serious
     - Found: a stiff ideal drive keeps the running channel within 2.4 dB of the static row (up to 4 dB better at tt) at
       every tested corner whatever its gap; the drawn buffers' PMOS-against-NMOS skew crossed at 0.95 V
       at slow_cold and 1.375 V at slow_hot; Q's common mode carries 5 to 15 mV of second-order products
       that the running quad feels. Fixed in part: weak cross-coupled inverters between the buffer
       chains, so both last stages switch together; rows for the gap (≤ 5%) and the overlap (≤ 12%).
       The slow corners are still more than 2 dB off (doc/running_lo.rst), listed in signoff/pending.
     - ``make im3-running CORNER=c``, recorded at the five corners in doc/running_lo.rst
   * - L13
     - The quad's noise estimate counted only the static on-switch, not the white current noise at Q
       commuted by the LO's odd harmonics.
     - moderate
     - The estimate takes Q's own current transfer to the load at 2n·f_LO (n = 1 to 7) from an ``.ac``
       run, folds the image and the harmonics with it (π²/4 − 1 of the white share for a square wave,
       weighted by that transfer), and adds the switches' own noise at 2·f_LO. Q's capacitance passes
       2.4% of the current at 2·f_LO at tt, so the folded share is 0.35 nV/√Hz; the switch term makes
       the estimate 4.2 nV/√Hz at tt, an upper bound.
     - ``noise`` prints ``mixer_estimate_nv`` and its parts at every corner at 125 C
