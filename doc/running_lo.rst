IM3 through the running LO
==========================

The IM3 row holds the quad static, but the channel is used with the LO running. Here the
specification's two tones (200 mV peak differential each at 4 and 6 MHz, code 32) go through the
running LO, and IM3 is read on the RF output at f_LO ± 2 and ± 8 MHz against the tones at f_LO ± 4 and
± 6 MHz, the worse sideband. ``make im3-running CORNER=c`` runs it (``bench/im3_running.sp``, the LO
source and load of the gain bench, an 8 ps maximum step, 500 ns to settle and a 1 µs window of whole
tone and LO periods). It takes about 190,000 time points a corner, so it runs outside CI.

How the gates drive the quad
----------------------------

Each switch conducts while its gate is above VCMQ plus its threshold (``switch_threshold_v``), 1.11 V
at slow_hot to 1.26 V at fast_cold, which is 68 to 76% of VDD. The two gates of a phase pair cross at
a level set by the LO buffers. Below the threshold both pairs are off for a while (the gap), and the
fold current is parked on Q's 2.8 pF. Above it both pairs are on (the overlap), and Q is shorted through
the quad. The gain bench prints both shares of the cycle (``nonconducting_pct``, ``overlap_pct``), and
the rows ``switch_gap`` and ``switch_overlap`` hold them.

Record
------

``make im3-running`` at the five corners (``signoff sim signoff/dumtanh.toml im3_running --corner
tt,slow_cold,slow_hot,fast_cold,fast_hot``) on commit a21a8b9's circuits: the doublet, the quad and the
cross-coupled LO buffers extracted, the rest schematic. The static row is the model bench's two-tone
with the quad held static at code 32 (``im3_spice_dbc``) and the model's IM3 its ``im3_model_dbc``, both
from ``signoff sim signoff/dumtanh.toml model`` on the same circuits. The tone is the carrier at
f_LO ± 4 MHz.

==========  ===========  ===========  ==========  ===========  ============  =======  ===========
corner      running LO   quad static  difference  model        gap/overlap   tone mV  time points
==========  ===========  ===========  ==========  ===========  ============  =======  ===========
tt          −51.63 dBc   −53.85 dBc   2.22 dB     −55.76 dBc   overlap 5.6%  31.07    291,557
slow_cold   −49.22       −53.66       4.44        −53.72       gap 0.6%      30.76    285,912
slow_hot    −44.32       −52.75       8.43        −53.37       overlap 12.0% 23.29    259,213
fast_cold   −56.00       −54.79       −1.21       −57.04       overlap 4.8%  37.50    355,293
fast_hot    −49.70       −52.42       2.72        −54.87       overlap 7.5%  32.46    311,230
==========  ===========  ===========  ==========  ===========  ============  =======  ===========

The channel comes within 2 dB of the static row at fast_cold alone (1.2 dB better there), and at
slow_hot it reads worse than the −45 dBc that the row asks of the static quad. The review's runs on
commit 1c36028 gave −50.2 dBc at tt and −47.6 dBc at slow_cold, so the buffers of this commit gain 1.4
and 1.6 dB there. The model, fitted to settled DC points with the LO running, is 1.0 dB (fast_cold) to
9.0 dB (slow_hot) more optimistic than the running channel: at DC the load CM loop holds Q's common
mode, and with the tones it does not (below). The
gap and overlap shares here are taken over the record's window; the gain bench takes them over the first
100 LO cycles from the operating point.

Where the linearity goes
------------------------

The hand runs below use the im3_running deck cut to 800 ns (300 ns to settle, a 500 ns window) and
compare changes with each other. At tt on commit 1c36028's netlists the cut run read −50.02 dBc
against the review's −50.2 dBc from the full run, but the cut run with the cross-coupled pair added to
the extracted buffers read −53.54 dBc where the full record of the drawn pair reads −51.63 dBc (overlap
4.1% against 5.6%), so the cut runs' figures are not the record's. Every run is on the extracted doublet
and quad.

Ideal gate drives (pulse sources behind a resistor in place of the buffers, commit 1c36028's netlists):

============  ================================  ===========  ========  =========
corner        drive                              gap/overlap  IM3 dBc   tone mV
============  ================================  ===========  ========  =========
tt            buffers of commit 1c36028          overlap 2.1  −50.02    32.34
tt            30 ps linear edges, 10 Ω          gap 4.7      −54.94    33.19
tt            30 ps, 10 Ω, later crossing       gap 9.5      −53.33    35.03
tt            30 ps, 10 Ω, earlier crossing     overlap 4.9  −52.23    29.55
tt            50 ps, 10 Ω                       gap 7.9      −57.84    34.83
tt            10 ps, 10 Ω                       gap 1.5      −52.72    31.35
tt            10 ps, 10 Ω, earlier crossing     overlap 3.3  −53.69    29.11
tt            30 ps, 200 Ω                      gap 4.6      −51.73    34.57
slow_cold     30 ps, 10 Ω                       gap 7.5      −52.57    31.02
slow_cold     30 ps, 10 Ω, later crossing       gap 12.3     −52.25    32.61
slow_hot      30 ps, 10 Ω                       gap 5.2      −51.16    26.12
slow_hot      30 ps, 10 Ω, earlier crossing     overlap 2.0  −50.33    24.25
============  ================================  ===========  ========  =========

A stiff gate drive keeps the running channel within 2.4 dB of the static row (up to 4 dB better at tt) whatever its gap
(1.5 to 12.3%), and an overlap costs more than a gap of the same share. A 200 Ω drive costs 3 dB at
tt. So the loss lies in how the buffers hold the gates, not in the gap itself.

The drawn buffers (commit eb0c2ad's netlists: area sums, buffers extracted, no wire capacitor on G)
cross at 0.95 V at slow_cold and 1.375 V at slow_hot. The skew that makes them overlap came from the
PMOS against the NMOS in each stage, and at ss that ratio moves with temperature:

=========  ========  ===========  ========  =======
corner     crossing  gap/overlap  IM3 dBc   tone mV
=========  ========  ===========  ========  =======
tt         1.287 V   overlap 2.8  −52.32    32.18
slow_cold  0.950 V   gap 11.2     −48.78    34.14
slow_hot   1.375 V   overlap 14.6 −43.90    22.52
fast_cold  1.307 V   overlap 1.0  −53.94    39.57
fast_hot   1.352 V   overlap 5.4  −50.67    33.29
=========  ========  ===========  ========  =======

Weak inverters cross-coupled between the two chains' stage-2 outputs make both last stages switch
together, so the crossing follows one stage's ratio instead of three. With them (added to the same
netlists) the crossing moved to 1.16 V at slow_cold and 1.31 V at slow_hot, and IM3 rose at every
corner: tt −53.54, slow_cold −49.21, slow_hot −45.05, fast_cold −54.86 and fast_hot −50.37 dBc (cut
runs). They are in the drawn buffer.

In these cut runs the slow corners were still 4.5 (slow_cold) and 7.7 dB (slow_hot) off the static
row, and in the record they are 4.4 and 8.4 dB off. At those corners:

===========  ==============================================  =================  =======
corner       change (cross-coupled buffers unless said)       gap/overlap        IM3 dBc
===========  ==============================================  =================  =======
slow_cold    VCMQ 2/10 of VDD (buffers of eb0c2ad)            gap 9.4            −49.57
slow_cold    last PMOS 1.25 times (buffers of eb0c2ad)        gap 2.7            −49.30
slow_cold    both of these (buffers of eb0c2ad)               gap 1.0            −49.83
slow_cold    stages 1 and 2 twice as wide (eb0c2ad)           gap 16.9           −47.25
slow_cold    stage-1 outputs cross-coupled as well            gap 0.7            −48.78
slow_cold    last PMOS 0.75 times                             gap 11.3           −47.83
slow_cold    last NMOS 1.5 times                              gap 6.8            −48.16
slow_cold    3.8 pF more from each Q to VSS                   gap 3.2            −48.58
slow_cold    Q common mode held by an ideal 20 Ω clamp        gap 11.2 (eb0c2ad) −50.61
slow_hot     last PMOS 0.75 times                             overlap 2.9        −45.85
slow_hot     last NMOS 1.5 times                              overlap 5.1        −45.20
slow_hot     every stage twice as wide (2 mW more)            overlap 9.8        −45.59
slow_hot     VCMQ 0.25 of VDD                                 overlap 8.1        −44.96
slow_hot     3.8 pF more from each Q to VSS                   overlap 9.9        −44.54
slow_hot     Q common mode held by an ideal 20 Ω clamp        overlap 9.9        −48.47
===========  ==============================================  =================  =======

Neither the gap, the overlap (down to 2.9%), VCMQ nor twice the drive closes it. Holding Q's common
mode does most: 1.8 dB at slow_cold and 3.4 dB at slow_hot. The two tones put 5 to 15 mV of
second-order products on Q's common mode (11.4, 8.9, 15.0 and 7.0 mV at 2, 8, 10 and 12 MHz at
slow_hot), the same with the quad static and running, because the load CM loop crosses unity at about
3.3 MHz and holds only the DC. The static quad hardly feels that common mode. The running quad does,
because Q's level sets when each switch turns on and off, and at ss the buffers' edges are slowest just
where the gates pass the switch threshold. More capacitance at Q lowers the common mode but costs the
upper sideband. What is left needs a Q common mode held up to about 15 MHz, or gate edges as stiff as
the ideal drive within the power row (the buffers take 3.9 mW at tt and the channel 35.46 mW of 36).
The attempts are listed in doc/failures.rst, and the item stands in signoff/pending.
