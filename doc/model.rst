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
A fit to the complex response had bent Q to fit the phase: the filter lags a biquad by 2.0 to 4.7 ns
(``filter_excess_delay_ns``), the right-half-plane zero that each integrator's OTA makes with its
capacitor, which a delay in front of the model would not change. The magnitude fit leaves under 0.11%
over the band at every corner (``filter_fit_err_pct``).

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
the clean-clone ``.ci/run`` of commit e42337b (the model bench at all five corners, doublet and quad
extracted; the same figures as the bench runs made while building it) it does at tt and slow_hot only:

===========  ===============  ================  ==========  ==================  ============
corner       transistors      model             difference  filter alone        corner
===========  ===============  ================  ==========  ==================  ============
tt           −54.15 dBc       −55.76 dBc        1.62 dB     −63.49 dBc          11.72 MHz
slow_cold    −48.97           −51.92            2.95        −50.88              9.18
slow_hot     −53.33           −53.68            0.36        −62.13              8.70
fast_cold    −54.80           −57.54            2.74        −64.22              15.87
fast_hot     −53.77           −55.95            2.17        −77.10              15.23
===========  ===============  ================  ==========  ==================  ============

The model reads better than the transistors at every corner. Runs made to find where the difference
comes from (by hand, with the same headers and netlists):

- The sweep and its fit are not the cause (the table above). At fast_hot an ``.op`` sweep of the
  static-quad channel in 2.5 mV steps, taken through the two tones point by point, gives −55.52 dBc;
  the odd series fitted to 11 of its levels gives −55.51 dBc.
- The filter's own IM3 at the doublet gates grows 14 dB from tones at 0.4 and 0.6 MHz to tones at 4 and
  6 MHz at slow_cold (−65.5 to −50.9 dBc), where the constant-gm bias runs the OTAs at about half the
  current of tt. The DC sweep cannot see this, and at slow_cold it is most of the difference. The row
  ``filter_im3_margin`` holds the filter 10 dB under the model's IM3 and misses at four corners.
- With tones at 0.4 and 0.6 MHz the static-quad transistors read −54.26 dBc at fast_hot and −55.63 dBc
  at fast_cold, 1.3 and 0.3 dB worse than the static curve and 1.7 and 1.9 dB worse than the model: a
  difference that is there already at low frequency, between the quad static and the LO running, and
  that the model's sweep, taken with the LO running as the specification asks, does not hold.

Four attempts are recorded in the failure notes (model agreement). The fourth, an OTA bias three quarters
from the reference core, brought the difference to 0.43 to 2.63 dB (missed at fast_cold and fast_hot) and
the channel's worst IM3 from −48.6 to −51.7 dBc, but moved the filter's DC gain enough to push the DAC
step and range rows out, and was reverted. The row stays in ``signoff/pending``.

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

The filter's planted fault (``tests/faults/filter_cap_one_finger.patch``, the second integrator's
capacitors at one finger of six) moves the fitted corner to about 41 MHz at tt (an ``.ac`` run of the
patched filter, fitted the same way), out of the row at every corner.
