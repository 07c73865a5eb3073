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
                                └─ offset_dac at D <─ TRIM[5:0], unit current from a replica of both pairs
 bias: constant-gm core with start-up; VCMF (lvt VGS replica + 0.4 V, also on pin VCM); VCMQ = 0.27 VDD
```

The doublet is the design's technique: two nfet_01v8_lvt pairs in a 1:4 width ratio with opposite built-in
offsets, each on split tails with a res_high_po between its sources, so that the summed Gm stays flat over the
swing.

## Results

All figures come from schematic simulation: no block is drawn yet, so none is extracted, and there is no
model. The rows were measured by the whole sign-off run `signoff run signoff/dumtanh.toml` of 2026-12-19
(36.5 minutes on 8 cores), except the three trim rows, which come from the rerun
`signoff sim signoff/dumtanh.toml trim --corner tt,slow_hot,fast_hot --samples 5` of the same day after the
trim bench was corrected to search at 1.8 V and 27 C. "Worst" is the worst corner or die.

| row | limit | tt | worst | where | status |
|---|---|---|---|---|---|
| conversion gain, typical | ≥ −15 dB | −9.37 dB | −9.37 dB | tt | met |
| conversion gain | ≥ −15 dB | −9.37 dB | −10.81 dB | slow_hot | met |
| baseband IM3, worst of codes 0, 32, 63 | ≤ −45 dBc | −49.74 dBc | −39.97 dBc | slow_cold | missed at slow_cold, pending |
| carrier leakage after trim | ≥ 40 dB | 56.2 dB | 54.8 dB | fast_hot die 4 | met, 15 dies |
| carrier leakage, code held over V and T | ≥ 33 dB | 52.8 dB | 50.3 dB | fast_hot die 4 | met, 15 dies |
| carrier leakage before trim | printed | 37.0 dB | 36.8 dB | fast_hot | 15 dies |
| DAC step, input-referred | printed (0.95 mV) | 0.90 to 0.98 mV | 0.89 to 1.03 mV | all dies | |
| input noise at 1 MHz, 125 C, worst code | ≤ 30 nV/√Hz | 29.24 | 31.06 | ss, 1.62 V | missed at the slow corners, pending |
| quad's share of the noise (estimate) | printed | 0.073 nV/√Hz | 0.091 nV/√Hz | ss | estimate, see below |
| filter loop phase margin | ≥ 55° | 75.0° | 67.5° | fast_hot | met |
| filter OTA CM loop phase margin | ≥ 45° | 59.2° | 37.7° | fast_hot | missed at fast_hot, pending |
| transconductor CM loop phase margin | ≥ 45° | 58.5° | 56.6° | fast_cold | met |
| filter CM error, LO running | ≤ 50 mV | 1.3 mV | 5.7 mV | slow_hot | met |
| transconductor CM error, LO running | ≤ 50 mV | 3.0 mV | 5.9 mV | slow_hot | met |
| start-up settling (ramp, and core released from zero) | ≤ 20 µs | 6.6 µs | 9.8 µs | slow_cold | met |
| supply power | ≤ 36 mW | 29.6 mW | | tt | met |
| model IM3 against transistors | ≤ 2 dB | | | | no model yet, pending |
| ACPR (model) | ≤ −40 dBc, stretch | | | | no model yet |

The quad's noise share is an estimate: it is the static quad's on-switch share from `.noise`, multiplied
by √2 for the two switch pairs that take turns. The switching instants themselves are not simulated, since
ngspice has no periodic noise analysis. The 100 Ω load's own noise (6.4 nV/√Hz referred to the input at tt)
is left out of the noise row and printed apart as `load_nv`.

The open rows are corner work. At slow_cold the constant-gm bias leaves the fold sinks short of current,
and the fold devices nearly cut off at the signal peaks (108 µA left, see `doc/headroom.rst`), which
costs the IM3. The same table shows the doublet tails with 28 to 177 mV of margin and ota2's PMOS
cascodes in triode at slow_hot, both short of the 100 mV target.

Two runs with one seed and one code give the same leakage to seven digits (code 32 of tt die 1 rerun by
hand: 8.392347e-12 W both times), so the trim search sees one mismatch draw per die.

## Ports

| pin | direction | description |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V, one domain |
| INP, INN | input | baseband, 200 mV peak differential per tone at full swing, common mode from VCM |
| VCM | output | the input common mode that the baseband driver must use (high impedance, no load) |
| LOP, LON | input | 2.4 GHz LO, rail to rail; LOP high and LON low hold the quad static |
| OUTP, OUTN | output | to the driver, 100 Ω differential and 0.25 pF per side; DC at VCMQ |
| TRIM5 to TRIM0 | input | offset DAC code, static CMOS levels; code 32 is the reset code |

The channel has no clocked logic. The trim code is a static pin held by the chip's register file, so the
sign-off's logic items (logic bench, reset test, OpenROAD flow and logic fault) do not apply.

## Use

Two commands cover the normal work:

```
make typ      # every bench at the typical corner, with its figures
make check    # netlists from source, the Tcl tests, then signoff run on signoff/dumtanh.toml
```

`make check` takes about 37 minutes on 8 cores (about 250 CPU-minutes, 94% of them in the 15 trim dies),
which is over the 30-minute aim. `make corners`, `make trim CORNER=c DIE=n` (n mismatch dies; 0 gives one die without mismatch), `make headroom` and
`make reltol` run the longer sweeps; the DAC and headroom benches feed no row, so `signoff run` leaves them
out and these targets run them.
`make model`, `make acpr` and `make datasheet` belong to the behavioural model, which is not built yet, and
stop with a message.

The project needs `signoff`, the sign-off tool installed on this machine kind, together with ngspice,
xschem, Tcl 8.6 with tcllib and the sky130A kit under `$PDK_ROOT`. `.ci/run` checks for each of them and
installs the Debian packages it uses. Only a run whose last line is `SIGNOFF PASS` is signed off. Until the
model and the drawn core exist, the verdict is `SIGNOFF OPEN`, with every open item in `signoff/pending`.

## Repository

| folder | content |
|---|---|
| `xschem/` | leaf cells (`ota`, `doublet`, `load_cmfb`, `offset_dac`, `mixer_quad`, `lo_buffer`, `bias`) and `lowpass_filter` |
| `spice/` | `dumtanh.spice`, the channel, with estimated wire loads |
| `bench/` | ngspice decks, their Tcl post scripts, the trim, stability and headroom command benches, and `lib/measure.tcl` |
| `bench/blocks/` | development benches of single blocks |
| `trim/` | `trim.tcl`, the production trim procedure |
| `tests/` | Tcl tests; `cases/` holds inputs written here and `faults/` the planted faults |
| `signoff/` | `dumtanh.toml`, the copied locked limits, and `pending` |
| `doc/` | design review, failure notes, headroom table |
