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
            (Tow-Thomas)        │ ^ load_cmfb senses Q              lo_buffer x2 <─ LOP, LON
                                └─ offset_dac at D <─ TRIM[5:0], drive from a replica of both pairs
 bias: constant-gm core for the OTAs; reference core (PTAT pair + VBE copy, I ≈ V_BG / R) for the doublet,
       load_cmfb and offset_dac; VCMF = lvt VGS replica + 0.38 V (also on pin VCM); VCMQ = 2/9 VDD
```

The doublet is the design's technique: two nfet_01v8_lvt pairs in a 1:4 width ratio with opposite built-in
offsets, each on split tails with a res_high_po between its sources, so that the summed Gm stays flat over the
swing.

The doublet's tails, fold sinks, the load CM amplifier and the DAC take their currents from a reference
core whose current is a bandgap voltage over res_high_po. The signal current is the input voltage over the
same poly, so the fold sinks keep the same share of headroom over the signal peaks at every corner, and the
DAC's replica is driven by that current through a resistor of its own, so its input-referred step is a poly
ratio times a bandgap voltage. The filter's OTAs stay on a constant-gm core, which holds their gm, and so the
filter's response and loop margins, over process and temperature.

The doublet and the mixer quad are drawn in Magic (`layout/`) and every channel row is simulated with their
extracted netlists (capacitance only); the filter, bias, load CM amplifier, DAC and LO buffers stay schematic.

## Results

Every figure below comes from the whole sign-off of a clean clone, `bash .ci/run` on commit 7286e11 of
2026-12-20 with an empty HOME (`make check`: `signoff run signoff/core.toml`, then `signoff run
signoff/dumtanh.toml`), which is also the run behind doc/datasheet.rst (`make datasheet`, with the table at
every corner and the plots). Every channel row simulates the doublet and the quad from their extracted
layouts (capacitance only) and the filter, bias, load CM amplifier, DAC and LO buffers as schematic; signoff
labels such a partly drawn channel "on the schematic". The model rows come from the behavioural model fitted
at each corner to that channel (doc/model.rst). "Worst" is the worst corner or die; rows marked own are the
project's, in `signoff/dumtanh.toml`.

| row | limit | tt | worst | where | netlist |
|---|---|---|---|---|---|
| conversion gain, typical | ≥ −15 dB | −10.17 | −10.17 | tt | extracted core |
| conversion gain | ≥ −15 dB | −10.17 | −12.42 | slow_hot | extracted core |
| baseband IM3, worst of codes 0, 32, 63 | ≤ −45 dBc | −53.82 | −48.58 | slow_cold | extracted core |
| baseband IM3 on the five mismatch dies at slow_cold (own row) | ≤ −45 dBc |  | −47.26 | slow_cold sample 1 | extracted core |
| carrier leakage after trim, 15 dies | ≥ 40 dB | 51.64 to 64.59 | 51.64 | tt sample 2 | extracted core |
| carrier leakage, code held over V and T, 15 dies | ≥ 33 dB | 48.72 to 57.74 | 48.12 | slow_hot sample 2 | extracted core |
| carrier leakage before trim, 15 dies | printed | 35.4 to 64.59 | 35.27 to 64.59 | slow_hot sample 1, tt sample 4 | extracted core |
| 25 mV edge die, after trim (own row) | ≥ 40 dB | 52.9 | 52.9 | tt | extracted core |
| 25 mV edge die, code held (own row) | ≥ 33 dB | 45.07 | 45.07 | tt | extracted core |
| DAC step, input-referred (own row) | 0.855 to 1.045 mV | 0.9977 | 0.9603 to 1.032 | slow_cold, fast_cold | extracted core |
| DAC range, input-referred (own row) | ≥ 60 mV | 62.86 | 60.5 | slow_cold | extracted core |
| DAC step from the trim fit, 15 dies | printed | 0.9779 to 1.048 | 0.969 to 1.057 | slow_hot sample 3, fast_hot sample 5 | extracted core |
| input noise at 1 MHz, 125 C, worst code | ≤ 30 nV/√Hz | 24.73 | 26.51 | slow_hot temp=125 | extracted core |
| quad's share of the noise (estimate) | printed | 0.073 | 0.098 | slow_hot temp=125 | extracted core |
| filter loop phase margin | ≥ 55° | 65.94 | 63.68 | fast_hot | extracted core |
| filter OTA CM loop phase margin | ≥ 45° | 67.73 | 60.69 | fast_cold | extracted core |
| transconductor CM loop phase margin | ≥ 45° | 65.98 | 64 | fast_cold | extracted core |
| filter CM error, LO running | ≤ 50 mV | 10.39 | 13.73 | slow_hot | extracted core |
| transconductor CM error, LO running | ≤ 50 mV | 3.414 | 6.326 | slow_hot | extracted core |
| start-up settling (ramp, and both cores released from zero) | ≤ 20 µs | 8.295 | 12.43 | slow_cold | extracted core |
| supply power | ≤ 36 mW | 34.5 | 34.5 | tt | extracted core |
| both switch pairs off, share of the LO cycle (own row) | ≤ 10 % | 0 | 7.829 | slow_cold | extracted core |
| model IM3 against the transistors' static-quad IM3 | ≤ 2 dB | 1.614 | 2.945 | slow_cold | model, fitted to the extracted core |
| ACPR, 16-QAM multisine at 3 dB back-off (stretch) | ≤ −40 dBc | −65.11 | −61.04 | slow_cold | model, fitted to the extracted core |
| filter's −3 dB corner, fitted biquad (own row) | 8.49 to 17.05 MHz | 11.72 | 8.696 to 15.87 | slow_hot, fast_cold | schematic filter in the channel |
| filter's own IM3 under the model's (own row) | ≥ 10 dB | 7.729 | −1.039 | slow_cold | extracted core and model |

Two rows miss and stand in `signoff/pending`: the model's IM3 agrees with the transistors within 2 dB at
tt and slow_hot only (2.95 dB at slow_cold, 2.74 at fast_cold, 2.17 at fast_hot), and the filter's own IM3
at the tones is not 10 dB under the model's at four corners (1.0 dB over it at slow_cold). Four attempts
at the first are in doc/failures.rst (model agreement); one of them, an OTA bias three quarters from the
reference core, took the channel's worst IM3 from −48.6 to −51.7 dBc but pushed the DAC step and range rows
out and was reverted. The mismatch dies are not the dies of the earlier landing: redrawing the schematics
changed the order of the devices in the netlists, and with it each device's draw for a given seed.

The quad's noise share is an estimate: the static
quad's on-switch share from `.noise` times √2 for the two switch pairs that take turns, since ngspice has
no periodic noise analysis. The 100 Ω load's own noise is left out of the noise row and printed apart as
`load_nv`.

The sign-off simulates 2,412,854 transient time points (bench/cputime.tcl at the end of `make check`),
41% of the 5.9 million counted at the first landing: 1.98 million in the 15 trim dies and the three edge
dies, 161,045 in the model bench at its five corners. The clean-clone run took 46 minutes of wall time on
this 8-core machine with a `make typ` run beside it; its ngspice runs add up to 201 minutes of elapsed
time, the model bench's 12 of them, plus the core's sign-off and 5.5 minutes for the two channel
faults' reruns. Spread over two cores that work comes to about 100 to 110 minutes, inside
CI's 120 minutes on a quiet machine but not on a loaded one; the trim dies are 82% of the time points. The maximum step of the carrier runs is 4 ps and that of the IM3 runs 0.4 ns, each chosen
by a recorded comparison (doc/reltol.rst). The 4 ps comparison was made on the schematic of an earlier
state of this design (the LO buffers of this landing, 12 µm switches, the doublet before its last resize)
and was not repeated on the extracted core.

Figures of the project's own that no row holds: the headroom table (doc/headroom.rst, `make headroom` on
the extracted core) keeps every stacked device at least 53 mV from saturation at the ±400 mV instants at
every corner, and the crossings of the specification's ranges outside the locked corners are in
doc/crossed_corners.rst. At ff, 1.62 V and 125 C ota2's cascodes reach −6.8 mV there, which stands open in
`signoff/pending`.

## Behavioural model

`model/` holds the real-number SystemVerilog model that Verilator builds: the filter as a biquad whose f0,
Q and DC gain are fitted to the filter's `.ac` at that corner (unity at DC), a complex odd series
z = a0 + a1·x + a3·x³ + a5·x⁵ fitted by least squares to the carrier's amplitude and phase over 11 DC
levels to ±450 mV with the LO running, and the output Re{z·e^(jωt)} at the running LO. The model bench
(`bench/model/run.tcl`) fits and runs it at each corner and prints its IM3, its difference from the
transistors' static-quad IM3, the filter's own IM3, the fitted corner and the ACPR of a seeded 16-QAM
multisine. The project's row `filter_corner` holds the corner within the kit's RC spread around 12 MHz, and
the planted fault `tests/faults/filter_cap_one_finger.patch` (the second integrator's capacitors at one
finger of six) moves it out and is caught. doc/model.rst records the fit's choices, each with the run
behind it, and where the model and the transistors part.

## Drawn core

The doublet and the quad are each one Magic Tcl script (`layout/doublet.tcl`, `layout/mixer_quad.tcl`,
sharing `layout/draw.tcl`) that places the kit's devices from Magic's generators with sizes as parameters and
wires them with straight metal and vias. In the doublet each 1:4 pair and its opposed twin share one
common-centroid array with dummies at its ends; loads, tails, fold devices and sinks are common-centroid
pairs. The quad is a cross-quad whose GP and GN run as a symmetric pair with VSS shields between them and
OUTP and OUTN. `signoff/core.toml` (kind analog) passes DRC and LVS on both cells, catches the planted
layout fault (`tests/faults/quad_gate_on_wrong_phase.patch`, M4's gate strap on the wrong phase), and holds
one row on each cell alone. The capacitances come from `signoff extract signoff/core.toml` of each cell
(2026-12-20), the areas from the core sign-off of the clean-clone run above:

| item | figure |
|---|---|
| doublet area | 638.04 × 587.05 µm (374,530 µm²) |
| mixer_quad area | 15.32 × 12.10 µm (183.7 µm²) |
| Q nets, extracted | QP, QN 2,761 fF each in the doublet (1,055 fF of it to VSS, 994 fF to the tail and sink gate line BL), 12.5 fF each in the quad |
| G nets, extracted | GP 10.50 fF, GN 10.49 fF |
| OUT nets, extracted | OUTP, OUTN 15.32 fF each |
| gate-to-output coupling | GP–OUTP 1.156, GP–OUTN 1.157, GN–OUTP 1.172, GN–OUTN 1.170 fF |
| differential imbalance, (GP–OUTP + GN–OUTN) − (GP–OUTN + GN–OUTP) | −0.003 fF (aim under 0.5 fF) |

The wire loads between blocks in `spice/dumtanh.spice` were re-estimated from these sizes at about
0.15 fF/µm. The smallest MIM of the kit (about 33 fF with its periphery) stands for the short wires at D,
Q, G and OUT, which is more than they are; F, about 150 µm from the filter, gets 48 fF.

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

`make typ` exits 1 at present: it names the model bench, whose row `filter_im3_margin` misses at tt
and stands in `signoff/pending`. `make check` prints the CPU seconds and the transient time points of every bench at its end
(bench/cputime.tcl). `make layout` draws the core into `build/layout/`. `make corners`, `make trim CORNER=c
DIE=n` (n mismatch dies; 0 gives one die without mismatch), `make headroom`, `make reltol` and `make
timestep` run the longer sweeps and comparisons; the headroom bench feeds no row, so `signoff run` leaves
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
agreement with the transistors, the filter's own IM3 margin and the headroom at one crossed corner.

## Repository

| folder | content |
|---|---|
| `xschem/` | leaf cells (`ota`, `doublet`, `load_cmfb`, `offset_dac`, `mixer_quad`, `lo_buffer`, `bias`) and `lowpass_filter`, each drawn with wires |
| `model/` | the behavioural model (`dumtanh_model.sv`), its Verilator bench with the I/Q receiver (`model_bench.sv`) and the fits (`fit.tcl`) |
| `spice/` | `dumtanh.spice`, the channel, with estimated wire loads on the nets between blocks |
| `layout/` | Magic Tcl scripts of the drawn core: `doublet.tcl`, `mixer_quad.tcl` and their shared `draw.tcl` |
| `bench/` | ngspice decks, their Tcl post scripts, the trim, stability, headroom and model command benches, `lib/` measurements |
| `bench/core/` | the drawn cells' own benches (quad on-resistance, doublet Gm) |
| `bench/crossed/` | the crossed-corner configuration, run outside CI |
| `bench/blocks/` | development benches of single blocks |
| `trim/` | `trim.tcl`, the production trim procedure |
| `tests/` | Tcl tests; `cases/` holds inputs written here and `faults/` the planted faults |
| `signoff/` | `dumtanh.toml`, `core.toml`, the copied locked limits, and `pending` |
| `doc/` | design review, failure notes, headroom table, solver tolerances, crossed corners, the datasheet's template and generator (`gen/`) and its plots and layout pictures (`plots/`) |
