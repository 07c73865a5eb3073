Behavioural model
=================

The model is real-number SystemVerilog in ``model/``, built by Verilator (``make model-build``)::

    y = H(s) x,   H(s) = 1 / (1 + s/(Q w0) + s^2/w0^2)        filter, unity at DC
    z = a0 + a1 y + a3 y^3 + a5 y^5                            core, complex coefficients
    rf = Re{ z exp(j w_LO t) }                                 carrier at the running LO

``dumtanh_model.sv`` holds the three blocks (``biquad`` by the bilinear transform, ``odd_series``, and
the upconversion at 16 samples a LO cycle). ``model_bench.sv`` feeds it tones from a file and takes the
carrier back to baseband with an I/Q receiver: each output sample is (2/N) Σ rf·exp(−j w_LO t) over 24 LO
cycles (N = 384 samples), and ``fit::spectrum`` divides out that block mean's response at each frequency.
``model/fit.tcl`` holds the fits and the figures taken on the model's spectrum; ``tests/model.test``
checks them against known answers, among them the two-tone IM3 of a cubic core (3/4·a3·A³ against
a1·A + 9/4·a3·A³) and the biquad's gain of Q at its natural frequency, both through the Verilator model.

Model bench
-----------

``bench/model/run.tcl`` is a command bench (``[[bench]] model`` in ``signoff/dumtanh.toml``). At each
corner it runs the channel with the doublet and the quad extracted and then the model:

=====================  ================================================================================
run                    what it gives
=====================  ================================================================================
``ac``                 filter response from the source to the doublet gates, quad static, code 32:
                       f0, Q and DC gain fitted, ``f0_mhz``, ``corner_mhz``, ``filter_excess_delay_ns``
``twotone``            two 200 mV tones at 4 and 6 MHz, quad static, code 32: ``im3_spice_dbc`` at the
                       load, ``filter_im3_dbc`` at the doublet gates
``sweep``              11 DC levels from −450 to +450 mV with the LO running, one ngspice session:
                       carrier phasor over LO cycles 1 to 20 against the LO at the quad gates, the series
                       fitted by least squares (``a0_re`` … ``a5_im``, ``fit_rms_uv``)
model, two tones       ``im3_model_dbc`` at f_LO ± 2 and ± 8 MHz against f_LO ± 4 and ± 6 MHz,
                       ``im3_error_db``, ``filter_im3_margin_db``
model, multisine       seeded 16-QAM multisine of 64 tones over ±5 MHz at 283 mV peak: ``acpr_dbc``,
                       the worse adjacent channel (5 to 15 MHz off the carrier) against the channel
=====================  ================================================================================

``make model`` runs it at one corner, ``make acpr`` also prints the model's spectrum in 1 MHz bands.

Choices, each from a recorded run
---------------------------------

The filter's biquad is fitted to the magnitude of the ``.ac`` response up to the specified 12 MHz corner.
A fit to the complex response had bent Q to fit the phase: the filter lags a biquad by 1.9 to 3.8 ns
(``filter_excess_delay_ns`` in the clean-clone run of commit 7d6deda; 2.0 to 4.7 ns before the filter's
impedance was raised), the right-half-plane zero that each integrator's OTA makes with its capacitor,
which a delay in front of the model would not change. The magnitude fit leaves under 0.09% over the band at every corner
(``filter_fit_err_pct``, same run).

The sweep's carrier is taken over LO cycles 1 to 20, not 1 to 100 as the gain and trim runs take it.
The comparison was run on the tt model bench of commit ef8cd4d's circuit (``tclsh bench/model/run.tcl``
by hand in the signoff run's folder, with its header and netlist, its ``.spiceinit`` and
``--cycles 100 --window N``):

==========================  ==============  ==============  ==============  ===============
sweep                        a1 (real)       a3 (real)       a5 (real)       model IM3, dBc
==========================  ==============  ==============  ==============  ===============
cycles 1 to 20, reltol 1e-4  0.30821         −0.018183       −0.0029026      −55.764
cycles 1 to 100              0.30797         −0.018258       −0.0027314      −55.734
cycles 1 to 20, reltol 1e-5  0.30832         −0.017742                       −55.876
==========================  ==============  ==============  ==============  ===============

The window moves the model's IM3 by 0.03 dB and a3 by 0.4%; a tenfold tighter reltol moves a3 by 2.4%,
under the 5% that the design review's finding 5 asks, and the IM3 by 0.11 dB. The 20-cycle window is a
fifth of the sweep's time points.

Agreement with the transistors
------------------------------

The specification asks the model's IM3 to agree with the transistors' static-quad IM3 within 2 dB. In
the clean-clone ``.ci/run`` of commit 7d6deda (the model bench at all five corners, doublet and quad
extracted) it does at tt, slow_cold and slow_hot:

===========  ===============  ================  ==========  ==================  ============
corner       transistors      model             difference  filter alone        corner
===========  ===============  ================  ==========  ==================  ============
tt           −53.83 dBc       −55.24 dBc        1.41 dB     −70.17 dBc          12.05 MHz
slow_cold    −53.65           −51.75            1.90        −64.61              9.86
slow_hot     −52.71           −53.11            0.40        −63.90              8.70
fast_cold    −54.77           −57.41            2.64        −75.04              16.66
fast_hot     −52.46           −54.91            2.46        −75.30              14.85
===========  ===============  ================  ==========  ==================  ============

Runs made to find where the difference comes from (by hand, with the same headers and netlists):

- The sweep and its fit are not the cause (the table above). At fast_hot an ``.op`` sweep of the
  static-quad channel in 2.5 mV steps, taken through the two tones point by point, gave −55.52 dBc and
  the odd series fitted to 11 of its levels −55.51 dBc (commit e42337b's circuits).
- The filter's own IM3 at the tones was most of the difference at slow_cold while its OTAs ran from the
  constant-gm core alone (−50.9 dBc at slow_cold, 2.95 dB of difference). With three quarters of their
  current from the reference core and the filter at 1.5 times its impedance it stands 10.8 to 20.4 dB
  under the model's IM3 (row ``filter_im3_margin``).
- At fast_cold (commit 0303433's circuits with the capacitors 22.72 µm long, hand runs in build copies)
  the static-quad channel swept at DC in 10 mV steps gives −55.98 dBc through the two tones against the
  model's −57.42: held static, the channel compresses more than with the LO running. The fold's output
  current compresses alike in both (its ratio between 0.36 and 0.18 V is 1.98981 either way), while the
  carrier per unit of that current rises from 61.01 to 61.08 Ω over the same levels with the LO running:
  the quad's commutation expands by 0.11% over the swing, which takes about a fifth off the cubic term,
  and a quad held static has no such term. The static two-tone run then reads a further 1.2 dB over its
  own DC curve (−54.79 dBc), in windows from 0.5 to 4.5 µs alike; the filter's own products, added in
  phase, could be up to 1.0 dB of that.

With the cross-coupled LO buffers and the merged extraction's area sums (``signoff sim
signoff/dumtanh.toml model`` at the five corners on commit a21a8b9's circuits) the figures are:

===========  ===============  ================  ==========  ====================
corner       transistors      model             difference  running LO (record)
===========  ===============  ================  ==========  ====================
tt           −53.85 dBc       −55.76 dBc        1.91 dB     −51.63 dBc
slow_cold    −53.66           −53.72            0.05        −49.22
slow_hot     −52.75           −53.37            0.62        −44.32
fast_cold    −54.79           −57.04            2.25        −56.00
fast_hot     −52.42           −54.87            2.45        −49.70
===========  ===============  ================  ==========  ====================

The last column is the two tones through the running LO (doc/running_lo.rst). The model is fitted with
the LO running, but to settled DC points, at which the load CM loop holds Q's common mode; with the
tones it carries their second-order products, which the running quad turns partly into IM3 (an ideal
clamp of Q's common mode recovers 1.8 and 3.4 dB at slow_cold and slow_hot, hand runs). So the model is
1.0 to 9.0 dB more optimistic than the running channel, further from it than from the static row.

Seven attempts are recorded in the failure notes (model agreement). The row stays in ``signoff/pending``.

Filter corner
-------------

The row ``filter_corner`` holds the −3 dB corner of the fitted biquad between 8.49 and 17.05 MHz: the
specified 12 MHz times the kit's RC spread, widened 5% each way for the OTAs' finite gain, which also
sets Q. The spread is from a res_high_po (W 4.07, L 8) and a MIM capacitor (30 × 31.6) simulated alone
with each corner's models and temperature (``.op`` and ``.ac`` at 1 MHz):

===========  ==========  ===========  ==============
corner       R, Ω        C, pF        1/RC against tt
===========  ==========  ===========  ==============
tt           739.6       1.915        1
slow_cold    817.3       2.148        0.807
slow_hot     884.5       2.148        0.745
fast_cold    617.9       1.693        1.353
fast_hot     668.4       1.693        1.251
===========  ==========  ===========  ==============

The filter's planted fault (``tests/faults/filter_resistors_third.patch``, the second integrator's
input resistors at a third of their length, in the schematic and so in the drawn filter) moves the
drawn filter's −3 dB corner at tt from 12.17 to 25.8 MHz (``signoff sim signoff/core.toml filter_ac
--corner tt`` on a patched copy, 2026-12-21), out of the row's 8.49 to 17.05 MHz; the schematic
filter's fault, its capacitors at one unit of six, had moved the fitted corner to about 41 MHz. The
drawn filter's mirrored capacitor array has a fixed map, so a fault that changes its unit counts is
refused at its build.
