# dumtanh

dumtanh is the in-phase transmit channel of a 2.4 GHz direct-conversion upconverter on SKY130, delivered
as a hard macro. A differential baseband voltage is low-pass filtered at 12 MHz, turned into a current by a
degenerated MOS multi-tanh doublet, folded down through PMOS common-gate devices, and commutated by a
current-driven passive quad into the 100 Ω input of the next driver stage. A 6-bit current DAC at the doublet
drains cancels the channel's offset, which sets the carrier leakage; a Tcl trim procedure picks its code in
production.

```
 INP,INN ─> lowpass_filter ─F─> doublet ─D─> fold (PMOS CG) ─Q─> mixer_quad ─> OUTP,OUTN ─> 100 Ω ‖ 0.25 pF
            ota, ota            │ PMOS loads    NMOS sinks          │ gates G
            (Tow-Thomas)        │ ^ load_cmfb senses Q              lo_buffer pair <─ LOP, LON
                                └─ offset_dac at D <─ TRIM[5:0], drive from a replica of both pairs
 bias: reference core (PTAT pair held by an amplifier + VBE copy, I ≈ V_BG / R) for the doublet, load_cmfb,
       offset_dac and three quarters of the OTAs; constant-gm core for the OTAs' last quarter;
       VCMF = lvt VGS replica + 0.38 V (also on pin VCM); VCMQ = 2/9 VDD
```

The doublet is the design's technique: two nfet_01v8_lvt pairs in a 1:4 width ratio with opposite built-in
offsets, each on split tails with a res_high_po between its sources, so that the summed Gm stays flat over the
swing.

The doublet's tails, fold sinks, the load CM amplifier and the DAC take their currents from a reference
core whose current is a bandgap voltage over res_high_po. The signal current is the input voltage over the
same poly, so the fold sinks keep the same share of headroom over the signal peaks at every corner, and the
DAC's replica is driven by that current through a resistor of its own, so its input-referred step is a poly
ratio times a bandgap voltage. The filter's OTAs take three quarters of their current from the same
reference and a quarter from a constant-gm core, which keeps their current, and so their linear range, at
the cold corners, and the filter runs at an impedance level that leaves each OTA a loop gain of its own.

Every block is drawn in Magic (`layout/`), and every channel row is simulated with the blocks'
extracted netlists (capacitance only) and the wires between them estimated from the floorplan; the
assembly of the macro and its abstract are not drawn yet. The LO buffers are two chains of three inverters, one for each phase, with weak
inverters cross-coupled between the chains' stage-2 outputs, so that both last stages switch together
and the gates cross near one level over process and temperature.

## Results

Every figure below comes from the whole sign-off of a clean clone, `bash .ci/run` on commit 1386868 of
2026-12-21 with an empty HOME (`make check`: `signoff run signoff/core.toml` and `signoff run
signoff/dumtanh.toml` side by side), which is also the run behind doc/datasheet.rst (`make datasheet`, with
the table at every corner and the plots). Later commits change documents only. Every channel row
simulates every block from its extracted layout (capacitance only), with the wires between blocks
estimated from the floorplan; signoff labels such a channel "configured", since the channel above the
blocks is hand-written SPICE. The model rows come from the behavioural model fitted at each corner to
that channel (doc/model.rst). "Worst" is the worst corner or die; rows marked own are the project's, in
`signoff/dumtanh.toml`.

| row | limit | tt | worst | where | netlist |
|---|---|---|---|---|---|
| conversion gain, typical | ≥ −15 dB | −9.994 | −9.994 | tt | extracted |
| conversion gain | ≥ −15 dB | −9.994 | −12.27 | slow_hot | extracted |
| baseband IM3, quad static, worst of codes 0, 32, 63 | ≤ −45 dBc | −53.1 | −51 | slow_hot | extracted |
| baseband IM3 on the five mismatch dies at slow_hot (own row) | ≤ −45 dBc |  | −50.62 | slow_hot sample 4 | extracted |
| carrier leakage after trim, 15 dies | ≥ 40 dB | 53.1 to 75.1 | 52.14 | slow_hot sample 1 | extracted |
| carrier leakage, code held over V and T, 15 dies | ≥ 33 dB | 50.74 to 69.78 | 49.33 | slow_hot sample 1 | extracted |
| carrier leakage before trim, 15 dies | printed | 38.18 to 46.32 | 38.02 to 46.32 | slow_hot sample 1, fast_hot sample 3 | extracted |
| 25 mV edge die, after trim (own row) | ≥ 40 dB | 52.38 | 51.04 | slow_hot | extracted |
| 25 mV edge die, code held (own row) | ≥ 33 dB | 47.51 | 47.18 | slow_hot | extracted |
| DAC step, input-referred (own row) | 0.855 to 1.045 mV | 1 | 1.014 | fast_hot | extracted |
| DAC range, input-referred (own row) | ≥ 60 mV | 63 | 61.69 | slow_cold | extracted |
| DAC step from the trim fit, 15 dies | printed | 0.951 to 1.051 | 0.9496 to 1.053 | slow_hot sample 3, fast_hot sample 4 | extracted |
| input noise at 1 MHz, 125 C, worst code | ≤ 30 nV/√Hz | 26.51 | 28.19 | ss at 125 C | extracted |
| quad's share of the noise (estimate) | printed | 4.21 | 3.633 to 4.635 | ff at 125 C, ss at 125 C | extracted |
| filter loop phase margin | ≥ 55° | 63.92 | 60.25 | slow_cold | extracted |
| filter OTA CM loop phase margin | ≥ 45° | 80.29 | 75.55 | fast_cold | extracted |
| transconductor CM loop phase margin | ≥ 45° | 64.69 | 62.63 | fast_cold | extracted |
| reference core's amplifier loop phase margin (own row) | ≥ 45° | 87.88 | 87.87 | slow_hot | extracted |
| filter CM error, LO running | ≤ 50 mV | 10.67 | 17.53 | slow_cold | extracted |
| transconductor CM error, LO running | ≤ 50 mV | 4.1 | 6.957 | slow_cold | extracted |
| start-up settling (ramp, and both cores released from zero) | ≤ 20 µs | 7.545 | 9.3 | slow_hot | extracted |
| supply power | ≤ 36 mW | 35.46 | 35.46 | tt | extracted |
| both switch pairs off, share of the LO cycle (own row) | ≤ 5 % | 0 | 0.757 | slow_cold | extracted |
| both switch pairs on, share of the LO cycle (own row) | ≤ 12 % | 5.487 | 11.78 | slow_hot | extracted |
| model IM3 against the transistors' static-quad IM3 | ≤ 2 dB | 1.826 | 2.646 (unmet) | fast_hot | model, fitted to the extracted channel |
| ACPR, 16-QAM multisine at 3 dB back-off (stretch) | ≤ −40 dBc | −65.26 | −61.84 | slow_hot | model, fitted to the extracted channel |
| filter's −3 dB corner, fitted biquad (own row) | 8.49 to 17.05 MHz | 12.11 | 8.781 | slow_hot | extracted filter in the channel |
| filter's own IM3 under the model's (own row) | ≥ 10 dB | 13.26 | 9.084 (unmet) | slow_hot | extracted and model |

Two rows miss, and both stand in `signoff/pending`. The model's IM3 agrees with the transistors within
2 dB at three corners (2.21 dB at fast_cold and 2.65 at fast_hot, against 2.25 and 2.45 with the filter,
bias, DAC and load CM amplifier as schematic); seven attempts are in doc/failures.rst (model agreement).
The filter's own IM3 stands 9.08 dB under the model's at slow_hot and 9.50 at slow_cold, against 10: the
drawn filter reads 1.6 dB more IM3 at slow_hot than its schematic in the same drawn channel, and the
cause is not yet isolated (doc/failures.rst, filter IM3 with the filter drawn). With the bias drawn,
the DC benches' operating point at the cold and fast corners comes from ngspice's transient fallback,
which signoff notes; the DAC step at fast_cold read 1.098 mV on the commit before the filter's
capacitors were resized and 0.980 mV on this one, so that figure is not trustworthy to better than
about 10% (pending item `operating_point`).

Against the channel of the landing before (doublet, quad and LO buffers drawn), drawing the filter,
DAC, load CM amplifier and bias moved: the worst static IM3 from −51.34 to −51.00 dBc; the filter loop's
margin at slow_cold from 60.04° to 60.25°; the filter's CM loop at fast_cold from 53.31° to 75.55°, and
the closed-loop CM step agrees; noise at ss and 125 C from 28.21 to 28.19 nV/√Hz; power at tt stays
35.46 mW, 0.54 mW under its row; the held leakage's worst die from 51.33 to 49.33 dB. The filter's
drawn wiring (about 0.37 pF across each integrating capacitor) pulled its corner down 2.9%, to 8.49 MHz
at slow_hot, on the edge of its row; its capacitor units went from 30 × 22.5 to 30 × 21.8 µm, and the
corner is back at 12.11 MHz at tt and 8.78 at slow_hot. The drawn bias's start-up let the reference core
sit off at slow_cold (an IM3 of −28 dBc), which its MZS2 at L 4 mends (doc/failures.rst).

The quad's noise share is an estimate, since ngspice has no periodic noise analysis: the static
on-switch share from `.noise` times √2 for the two switch pairs that take turns, the switches' own noise
at twice the LO frequency, and the white current noise at Q folded by the LO's image and odd harmonics,
each weighted by Q's own current transfer to the load from an `.ac` run. It is an upper bound. The 100 Ω
load's own noise is left out of the noise row and printed apart as `load_nv`.

The sign-off simulates 1,724,389 transient time points (bench/cputime.tcl at the end of `make check`),
under the 2.4 million allowed: 1.32 million in the 15 trim dies and the three edge dies (76%). The
clean-clone run of commit 1386868 took 56 minutes of wall time on this 8-core machine while `make typ`
shared it; `time` gives 280 minutes of user CPU for the whole `.ci/run` (netlists, layout, Verilator,
tests and both sign-offs), against 223 before the blocks were drawn: the core's DRC of the flattened
blocks alone ran 25 minutes on one core. Over two cores that is about 140 minutes, more than CI's 120;
on this machine the two sign-offs run side by side. The run failed in one check: the filter's planted
fault could not be built on the drawn filter (its mirrored array refuses another unit count), which
the next commit mends; `signoff run signoff/dumtanh.toml --only faults` on a fresh clone of that commit
is the check of the mend, and the whole `.ci/run` was not run again. The maximum step of the carrier
runs is 8 ps and that of the IM3 runs 0.4 ns, each chosen by a recorded comparison (doc/reltol.rst).
The running-LO record takes 259,213 to 355,293 time points a corner and stays outside CI.

Figures of the project's own that no row holds: the headroom table (doc/headroom.rst, `make headroom` on
the extracted core of commit 7d6deda, not rerun since, neither after the LO buffers were drawn nor with
every block drawn) keeps every stacked device at least 47.3 mV from saturation at the ±400 mV instants at
every corner; the least, a doublet tail at slow_hot, is under the 50 mV aim since the filter's DC gain rose
to 1.02 with its impedance (doc/failures.rst). The crossings of the specification's ranges outside the
locked corners are in doc/crossed_corners.rst. At ff, 1.62 V and 125 C ota2's cascodes reach 37.7 mV and
the doublet tails 40.1 mV there, which stands open in `signoff/pending`.

## Through the running LO

The IM3 row holds the quad static; the channel is used with the LO running. `make im3-running CORNER=c`
runs the specification's two tones through the running LO and reads IM3 on the RF output, the worse
sideband. On commit a21a8b9's circuits (doublet, quad and LO buffers extracted; not run again with every
block drawn):

| corner | running LO | quad static | model |
|---|---|---|---|
| tt | −51.63 dBc | −53.85 dBc | −55.76 dBc |
| slow_cold | −49.22 | −53.66 | −53.72 |
| slow_hot | −44.32 | −52.75 | −53.37 |
| fast_cold | −56.00 | −54.79 | −57.04 |
| fast_hot | −49.70 | −52.42 | −54.87 |

Only fast_cold comes within 2 dB of the static row; tt and fast_hot miss that by 0.2 and 0.7 dB, the
slow corners by far, and at slow_hot the running channel reads worse than −45 dBc. With ideal gate drives
(hand runs) the running channel stays within 2.4 dB of the static row (up to 4 dB better at tt) at every tested corner, so
the loss lies in the buffers' drive. The cross-coupled buffers gained 1.4 dB at tt and 1.6 dB at
slow_cold over the review's runs, but at the slow corners the two tones' second-order products on Q's
common mode, which the load CM loop (3.3 MHz) does not hold, still cost 4 to 8 dB. The item stands in `signoff/pending`; doc/running_lo.rst
has the record and the hand runs behind the diagnosis.

## Behavioural model

`model/` holds the real-number SystemVerilog model that Verilator builds: the filter as a biquad whose f0,
Q and DC gain are fitted to the filter's `.ac` at that corner (unity at DC), a complex odd series
z = a0 + a1·x + a3·x³ + a5·x⁵ fitted by least squares to the carrier's amplitude and phase over 11 DC
levels to ±450 mV with the LO running, and the output Re{z·e^(jωt)} at the running LO. The model bench
(`bench/model/run.tcl`) fits and runs it at each corner and prints its IM3, its difference from the
transistors' static-quad IM3, the filter's own IM3, the fitted corner and the ACPR of a seeded 16-QAM
multisine. The project's row `filter_corner` holds the corner within the kit's RC spread around 12 MHz, and
the planted fault `tests/faults/filter_resistors_third.patch` (the second integrator's input resistors at a
third of their length, in the schematic and so in the drawn filter) moves it out and is caught. doc/model.rst records the fit's choices, each with the run
behind it, and where the model and the transistors part.

## Drawn blocks

Every block of the channel is one Magic Tcl script in `layout/` (`doublet`, `mixer_quad`, `lo_buffer`,
`ota`, `lowpass_filter`, `offset_dac`, `load_cmfb`, `bias`), sharing `layout/draw.tcl`, that places the
kit's devices from Magic's generators with sizes read from the schematic's netlist and wires them with
straight metal and vias. Matched devices are common-centroid or interdigitated arrays, with dummies
where an array has ends: the doublet's two 1:4 pairs and their opposed twins share one array; the
OTA's input pair sits between dummies and its tops, cascodes and sinks are common-centroid pairs; the
filter is symmetric about one axis from INP and INN to OUTP and OUTN (its two OTAs stacked on the
axis, each with its P and N pins mirrored about it, the resistors as mirrored pairs, and the four
integrating capacitors in one 4 × 6 array, common-centroid and mirrored, inside a ring of dummies); the DAC's 63 unit sinks form one 7 × 9 array with bit 0 in the
centre and every other bit in point-mirrored pairs, inside a ring of dummies; the bias's 1:8 PNPs are
a 3 × 3 array with the single device in the centre. The quad is a cross-quad whose GP and GN run as a
symmetric pair with VSS shields, and the LO buffers are two mirrored rows about one axis.

`signoff/core.toml` (kind analog) passes DRC and LVS on the seven drawn cells (the OTA inside the
filter), catches the two planted layout faults (`tests/faults/quad_gate_on_wrong_phase.patch`, M4's
gate strap on the wrong phase, and `tests/faults/dac_unit_on_wrong_bit.patch`, one bit-5 unit sink on
the bit-4 line), and holds one row on each block alone, on its extraction:

| row | block | limit | figure | corner |
|---|---|---|---|---|
| `quad_ron`: one switch's on-resistance | mixer_quad | ≤ 69 Ω | 54.81 Ω | slow_cold |
| `doublet_gm`: Gm at rest | doublet | 4.0 to 6.5 mS | 4.184 to 6.260 mS | slow_hot, fast_cold |
| `lo_edge`: slowest 20 to 80% gate edge into the quad | lo_buffer | ≤ 60 ps | 37.53 ps | slow_cold |
| `filter_corner_alone`: −3 dB corner | lowpass_filter | 11.4 to 12.6 MHz | 11.76 MHz | tt |
| `dac_carry`: step 31 to 32 over the mean step | offset_dac | 0.5 to 1.5 | 1.000 | tt |
| `dac_step`: mean differential step | offset_dac | 4.9 to 6.0 µA | 5.457 µA | tt |
| `cmfb_gain`: DC transfer QCM to VCTRL | load_cmfb | −6.4 to −4.4 dB | −5.314 dB | tt |
| `bias_ref`: reference current into the doublet's bias diode | bias | 18 to 22 µA | 19.98 µA | tt |

The figures and areas come from the core sign-off of the clean-clone `.ci/run` on commit 9da213a
(2026-12-21), each on the block's extraction. The schematics give 12.10 MHz, 1.000, 5.45 µA,
−5.36 dB and 19.97 µA for the last five (`signoff sim signoff/core.toml BENCH --corner tt --schematic`).

Each script writes the extraction that the benches simulate: parallel fingers merged into one device
under its schematic name, with the sums of the fingers' junction areas, and every wiring capacitance.
The filter's netlist holds the OTA's own extraction as a subcircuit under the filter's wiring, so the
benches reach `x1` and `x2` as on the schematic; the wiring between the filter's nets and the OTAs'
inner nets is left out of it. The wires between blocks in `spice/dumtanh.spice` are estimated from the
floorplan below at about 0.15 fF/µm (F 300 µm, D 350 µm, QCM 150 µm, Q and OUT under 50 µm, each a MIM
of that size, the smallest MIM of 9.2 fF where the wire is less); G has none, since the LO buffers abut
the quad.

Extracted figures that the matching rests on. The doublet's, quad's and LO buffer's come from
`signoff extract signoff/core.toml` of each cell (2026-12-20) and `make layout` on commit a21a8b9,
unchanged since; the filter's from `make layout` on commit 9da213a:

| item | figure |
|---|---|
| Q nets | QP, QN 2,761 fF each in the doublet, 12.5 fF each in the quad |
| G nets | GP 10.50, GN 10.49 fF in the quad; 12.956 and 12.962 fF in lo_buffer |
| gate-to-output imbalance, (GP–OUTP + GN–OUTN) − (GP–OUTN + GN–OUTP) | −0.003 fF (aim under 0.5 fF) |
| filter wiring, P and N twins to everything | A1N 649.83 / A1P 649.54, O1P 580.71 / O1N 580.44, A2N 663.82 / A2P 663.74, OUTP 632.78 / OUTN 632.53 fF |
| filter's integrating couplings | A1N–O1P and A1P–O1N 372.0 fF each; A2N–OUTP 373.2, A2P–OUTN 373.3 fF |
| OTA's own output ports | OUTN 49 fF more than OUTP inside the OTA cell (1,953.8 against 1,904.9 fF), its load row's trunks |

Floorplan of the macro (the assembly and its abstract are not drawn yet):

```
 ←──────────── about 1,210 µm ────────────→
 ┌────────────────┬────────────────────────┐  ↑
 │   ota x2       │  offset_dac            │  │
 │ bus B: OUTP/N ─┼─┐ (D lines at its      │  │
 │ capacitor array│ │  bottom, down to D)  │  │
 │ resistor pairs ├─┴──────────────────────┤  about
 │ bus A: INP/INN │  doublet: F, D, Q,     │  1,520 µm
 │                │  VCTRL, QCM trunks on  │  │
 │   ota x1       │  its left edge         │  │
 │  (flipped)     ├──────┬────────┬────────┤  │
 │     axis       │quad  │load_   │ bias   │  │
 │                │ + LO │cmfb    │        │  ↓
 └────────────────┴──┬───┴────────┴────────┘
                  LO, OUT pins
```

| block | size | area |
|---|---|---|
| lowpass_filter, with its two OTAs | 534.43 × 1,519.87 µm | 812,264 µm² |
| (ota, each) | 534.43 × 635.32 µm | |
| doublet | 638.04 × 587.05 µm | 374,526 µm² |
| offset_dac | 287.62 × 309.61 µm | 89,033 µm² |
| bias | 285.73 × 218.87 µm | 62,510 µm² |
| load_cmfb | 171.83 × 88.12 µm | 15,127 µm² |
| lo_buffer | 21.76 × 32.97 µm | 717 µm² |
| mixer_quad | 15.32 × 12.10 µm | 184 µm² |
| sum of the blocks | | 1,354,362 µm² (1.35 mm²), in a floorplan of about 1.84 mm² |

The DAC's rows under its array are twice as wide as the array (its 230 µm filter resistor sets the
width), so about half of its cell is empty; it is not compacted yet.

## Ports

| pin | direction | description |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V, one domain |
| INP, INN | input | baseband, 200 mV peak differential per tone at full swing, common mode from VCM |
| VCM | output | the input common mode that the baseband driver must use (high impedance, no load) |
| LOP, LON | input | 2.4 GHz LO, rail to rail; LOP high and LON low hold the quad static |
| OUTP, OUTN | output | to the driver, 100 Ω differential and 0.25 pF per side; DC at VCMQ (2/9 VDD) |
| TRIM5 to TRIM0 | input | offset DAC code, static CMOS levels; code 32 is the reset code |

The channel has no clocked logic. The trim code is a static pin held by the chip's register file, so the
sign-off's logic items (logic bench, reset test, OpenROAD flow and logic fault) do not apply.

## Use

Two commands cover the normal work:

```
make typ      # every bench at the typical corner with its figures; names the benches that missed and exits 1
make check    # netlists and layouts from source, the Tcl tests, then signoff run on signoff/core.toml and signoff/dumtanh.toml
```

`make typ` exits 0 when every bench ran and met its rows at tt, as it does at present (the one row in
`signoff/pending` misses at fast_cold and fast_hot only). `make check` prints the CPU seconds and the transient time points of every bench at its end
(bench/cputime.tcl). `make layout` draws every block into `build/layout/`. `make corners`, `make trim CORNER=c
DIE=n` (n mismatch dies; 0 gives one die without mismatch), `make headroom`, `make reltol` and `make
timestep` run the longer sweeps and comparisons, and `make im3-running CORNER=c` the specification's two
tones through the running LO (doc/running_lo.rst); the headroom bench feeds no row, so `signoff run` leaves
it out and its target runs it. The crossings of the specification's ranges that the locked corners do not
visit are run by hand with `signoff sim bench/crossed/crossed.toml BENCH --corner
ff_low_hot,ff_hot_rc_high,ss_cold_rc_low` (doc/crossed_corners.rst). `make model` and `make acpr` run
the behavioural model at a corner. `make datasheet` writes doc/datasheet.rst and its plots in doc/plots/ from
a whole sign-off run, `build/signoff/dumtanh` unless `RUN=folder` names another, and fails when that run is
missing or any of its files is incomplete. It needs gnuplot and KLayout as well as the tools below.

The project needs `signoff`, the sign-off tool installed on this machine kind, together with ngspice,
xschem, Magic, Verilator, Tcl 8.6 with tcllib and the sky130A kit under `$PDK_ROOT`. `.ci/run` checks for
each of them and installs the Debian packages it uses. Only a run whose last line is `SIGNOFF PASS` is
signed off. The channel's verdict is `SIGNOFF OPEN` while items stand in `signoff/pending`: the model's
agreement with the transistors, IM3 through the running LO against the static row, and the headroom at one
crossed corner.

## Repository

| folder | content |
|---|---|
| `xschem/` | leaf cells (`ota`, `doublet`, `load_cmfb`, `offset_dac`, `mixer_quad`, `lo_buffer`, `bias`) and `lowpass_filter`, each drawn with wires |
| `model/` | the behavioural model (`dumtanh_model.sv`), its Verilator bench with the I/Q receiver (`model_bench.sv`) and the fits (`fit.tcl`) |
| `spice/` | `dumtanh.spice`, the channel, with estimated wire loads on the nets between blocks |
| `layout/` | Magic Tcl scripts of the drawn cells, one a block (`doublet`, `mixer_quad`, `lo_buffer`, `ota`, `lowpass_filter`, `offset_dac`, `load_cmfb`, `bias`), and their shared `draw.tcl` |
| `bench/` | ngspice decks, their Tcl post scripts, the trim, stability, headroom and model command benches, `lib/` measurements |
| `bench/core/` | the drawn blocks' own benches (quad on-resistance, doublet Gm, LO edge, filter corner, DAC step, load CM transfer, reference current) |
| `bench/crossed/` | the crossed-corner configuration, run outside CI |
| `bench/blocks/` | development benches of single blocks |
| `trim/` | `trim.tcl`, the production trim procedure |
| `tests/` | Tcl tests; `cases/` holds inputs written here and `faults/` the planted faults |
| `signoff/` | `dumtanh.toml`, `core.toml`, the copied locked limits, and `pending` |
| `doc/` | design review, failure notes, headroom table, solver tolerances, crossed corners, IM3 through the running LO, the datasheet's template and generator (`gen/`) and its plots and layout pictures (`plots/`) |
