Crossed corners
===============

The locked corners pair slow process with low supply and high poly and capacitor values, and fast process
with high supply and low values. The specification's ranges also allow crossings of these, which the
sign-off does not visit. Each block's shortest bench was run once at three of them, outside CI, with
``signoff sim bench/crossed/crossed.toml BENCH --corner ff_low_hot,ff_hot_rc_high,ss_cold_rc_low``. That
configuration holds only the three corners and the channel's benches, and lists no rows, so CI never runs it.

==============  =======  ======  ======  ===========
corner          process  supply  temp    res and cap
==============  =======  ======  ======  ===========
ff_low_hot      ff       1.62 V  125 C   low
ff_hot_rc_high  ff       1.98 V  125 C   high
ss_cold_rc_low  ss       1.62 V  −40 C   low
==============  =======  ======  ======  ===========

The runs were made on 2026-12-20 on the schematic of commit 9936d9c with the doublet at its final sizes
(the drawn core was not extracted in them), before VCMF was raised by 5 mV. Every bench ran: gain, im3,
noise (at the corner's own temperature), stability, startup, dac and headroom. The trim bench was not run,
since its search always runs at 1.8 V and 27 C on the corner's process.

=======================================  ==============  ==========  ==============  ==============
figure                                   limit           ff_low_hot  ff_hot_rc_high  ss_cold_rc_low
=======================================  ==============  ==========  ==============  ==============
conversion gain (dB)                     ≥ −15           −9.746      −12.15          −7.996        
switch gap (% of LO cycle)               ≤ 10            0           0               6.835         
supply power (mW)                        printed         41.01       36.62           32.21         
filter CM error (mV)                     ≤ 50            17.64       7.963           17.09         
transconductor CM error (mV)             ≤ 50            7.59        1.527           8.583         
IM3, worst of codes 0, 32, 63 (dBc)      ≤ −45           −48.6       −53.95          −50.81        
input noise at 1 MHz (nV/√Hz)            ≤ 30            22.97       26.86           17.93         
filter loop phase margin (°)             ≥ 55            63.86       68.79           62.9          
filter CM loop phase margin (°)          ≥ 45            84.83       68.97           71.08         
filter CM step, second-order margin (°)  printed         57.27       46.52           44.68         
transconductor CM loop margin (°)        ≥ 45            71.37       70.29           64.13         
start-up settling (µs)                   ≤ 20            5.882       8.204           8.255         
DAC step (mV)                            0.855 to 1.045  0.9983      1.032           0.9542        
DAC range (mV)                           ≥ 60            62.9        65              60.12         
least VDS − VDSAT at ±400 mV (mV)        ≥ 50 (aim)      −6.83       69.02           67.86         
doublet tails (mV)                       ≥ 50 (aim)      41.78       69.02           72.49         
OTA cascodes (mV)                        ≥ 50 (aim)      −6.83       334.5           141.3         
least fold current (µA)                  printed         695.5       577.2           614.3         
=======================================  ==============  ==========  ==============  ==============

Every row of the specification and of the project holds at all three crossings. The one finding is headroom
at ff_low_hot, where fast devices at 125 C meet the lowest supply: the constant-gm currents of the OTAs are
at their highest, and at the ±400 mV instants of the headroom sweep ota2's PMOS cascodes reach −6.8 mV of
VDS − VDSAT and the doublet tails 41.8 mV, under the 50 mV aim. IM3 there is −48.6 dBc, 0.6 dB above the
worst of the locked corners (−49.2 dBc at slow_cold in the same series of runs); how much of that the
cascodes' excursion costs was not separated. It is not yet mended and stands in signoff/pending as
``crossed_headroom``.

Rerun of the headroom bench at ff_low_hot after the OTA bias, the reference's amplifier and the filter's
impedance changed (``signoff sim bench/crossed/crossed.toml headroom --corner ff_low_hot``, commit
7d6deda's circuits, doublet and quad extracted): the doublet tails reach 40.1 mV and ota2's cascodes
37.7 mV, the OTA top devices 155 mV and the least fold current is 643 µA. The other benches were not rerun
at the crossings.
