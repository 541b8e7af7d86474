Varactor sections
=================

The varactor is four sections of nfet_01v8 fingers (W 5 um, L 1 um), each in its own deep
n-well cell of the library. Every gate is on vtune. Each channel is coupled to the tank by a
MIM capacitor, held to vss at RF by a fixed MIM capacitor, and biased through a res_xhigh_po
resistor from a tap of a ladder that runs from vref to vss. The bodies are on vbody at 0 V.
A section turns on where vtune passes its tap by a threshold, and the four taps stagger those
steps over the 0.3 to 1.5 V tune range so that the tank's capacitance rises close to a straight
line. The carrier therefore falls as vtune rises.

.. list-table::
   :header-rows: 1

   * - Section
     - Tap (V)
     - Cell
     - Coupling MIM (pF)
     - Fixed MIM (pF)
     - Bias resistor (kOhm)
   * - 1
     - 0.00 (vss)
     - 24 fingers (as varactor_large)
     - 1.6
     - 4.0
     - 4.3
   * - 2
     - 0.25
     - 12 fingers (as varactor_medium)
     - 0.9
     - 1.6
     - 6.4
   * - 3
     - 0.55
     - 12 fingers
     - 0.9
     - 1.6
     - 7.8
   * - 4
     - 0.80 (vref)
     - 12 fingers
     - 0.9
     - 1.6
     - 11.5

vref is 0.8 V, held by the board, and the ladder is 16 res_xhigh_po units of about 1 kOhm, so
each tap is a whole number of 50 mV units and the top tap is vref itself. The fixed capacitor
keeps the coupling ratio nearly constant as a section turns on (finding 18 of the design
review), and section 1 takes the largest fixed capacitor because its channel sits at the
body's level and must not swing 0.3 V below it.

How the study was run
---------------------

- The cvmap bench (benches/cvmap.sch) sweeps varactor_medium by AC at 200 MHz. For each tune
  voltage from 0.3 to 1.5 V in 0.1 V steps it gives the capacitance seen from the channel with
  the gate on vtune (cchannel), and the capacitance seen from the gate with the channel on
  vtune (cgate), over the swinging node from -0.5 to 2.0 V in 50 mV steps, with the body at
  0 V. The two views are the two arrangements. The study reads the extracted cell's tables at
  tt (27 C), ss_cold (-20 C) and ff_hot (85 C).
- fringetank/analysis/largesignal.py averages a table row over a sine swing with equation 2
  of A 1.48-mW Low-Phase-Noise Analog Frequency Modulator for Wireless Biotelemetry
  (Section II-A), (2/T) times the integral of C(V + A sin wt) cos^2 wt, on 4096 phases. A
  section is modelled as connected: its channel swing is the tank's times the coupling ratio
  Cc/(Cc + Cf + C), with C the averaged capacitance, solved by iteration, and the tank sees Cc
  in series with Cf + C. A swing past the table's span is refused.
- A section of n fingers is the 12-finger table times n/12.
- The rest of the tank is set for each bank end so that the small-signal total at 0.9 V and tt
  is 4.9 pF at code 0 and 9.7 pF at code 7 with 100 nH, the plan's first-cut figures. Every
  case is run at both tank swings, 0.33 V peak (0.66 Vpp, code 7 at ss_cold) and 0.9 V peak
  (1.8 Vpp, the most that code 0 may have at ff), so each code is judged at the swings of both.
- The gain ratio is the largest over the smallest magnitude of the six 0.2 V step gains from
  0.3 to 1.5 V. The bounds are the stress row (gate to channel at most 1.95 V, taken as
  |vtune - tap| plus the channel swing) and the forward row (the channel less than 0.3 V below
  vbody), and every tap at most 1.6 V.
- The top section's step must fall inside the tune range at ss_cold. A section's step is read
  from the two-dimensional table as the tune voltage whose inversion edge along the channel
  axis lies at its tap (finding 15), so the body effect of the tap's height is included.
- Taps were chosen by coordinate descent on a 50 mV grid from fixed starts. The coupling and
  fixed capacitors and the size of section 1 were picked from trial runs of the same search
  over three to five sections, three pairs of coupling and fixed capacitor for the upper
  sections and 12, 24 and 36 fingers for section 1. Those trial scripts are not kept in the
  repository, and only the chosen design is re-run by ``make study``.

``make study`` runs the cvmap bench at the three corners with ``signoff sim`` and then
``python3 -m fringetank.analysis.sections build/study/cvmap doc/varactor_sections``, which
writes the tables below (doc/varactor_sections/varactor_sections_tables.rst, a generated file)
and the plot.

Results
-------

.. include:: varactor_sections/varactor_sections_tables.rst

In the first table both arrangements use the same sections (12 fingers, 0.9 pF coupling,
1.6 pF fixed) and only the taps are searched. With the gates on the tank side and taps of at
most 1.6 V, no section switches above about 0.9 V of tune and the worst ratio stays above 50,
as the review's finding 13 said. With the gates on vtune, three to five sections all stay near
1.4, with ss_cold the worst corner for three and four sections and ff_hot for five. Three
sections would meet the row as well. In the trial runs the chosen four gave a smaller spread of
the mid-tune gain between the bank ends and corners (about 2.9 against 3.3 for three sections),
because section 1 with its larger cell and fixed capacitor carries the bottom of the range.

.. image:: varactor_sections/varactor_sections.png

The left plot gives the channel capacitance of 12 fingers at taps of 0.25 and 0.55 V at tt,
small signal and averaged over 0.1 and 0.3 V peak. The averaging spreads each step over the
swing, which flattens the peak gain of a section and widens its reach. The right plot gives
the predicted carrier of the chosen design against vtune, less its value at 0.3 V, at the
three corners and both bank ends.

Bias network and loading
------------------------

Each bias resistor is set so that the resistor and its tap's Thevenin resistance, with the
channel node's capacitance, settle with 30 ns at tt. The tank then sees each bias path as
about its resistance over the square of its coupling ratio, and the four together load the
tank with about 24 kOhm. The tank's own Rp is 2.5 to 3.9 kOhm, so the bias paths lower it by
9 to 14 percent, which the core's start-up margin at ss_cold and code 7 must carry.

Cost
----

The varactor adds 60 fingers. In the schematic that is four varactor instances (68 devices
with the end dummies, as Magic extracts them), eight MIM capacitors at the channel nodes
(6453 um2), four bias resistors and a ladder of 16 units. The decoupling rule asks for ten
times the gate capacitance of the 60 fingers, 25.2 pF, on each of vtune and vbody, which is
about 24800 um2 of MIM for both. With the channel MIMs that is about 0.031 mm2, against the
area stretch row's 0.04 mm2 for the whole core, so the decoupling is the core's largest part.
A smaller varactor is the way to a smaller decoupling capacitor (finding 19).

Body level
----------

vbody stays at 0 V. A higher body would lower the body effect of the upper taps, but section
1's channel would then have to sit higher to keep its forward margin, and every tap and step
would move up by the same amount, out of the tune range at the top. Only the 0 V level was
simulated.

Bench oscillator
----------------

benches/lc_varactor.sch wires one section as the core will wire it, with tap 0.4 V,
varactor_medium, a 0.9 pF coupling MIM (21 by 21 um), a 1.6 pF fixed MIM (28 by 28 um), a
10.8 kOhm res_xhigh_po bias resistor (L 1.5 um), the gate behind 1 kOhm with four 25 by 25 um
MIM units of decoupling, and the body on 0 V. The tank is 100 nH with 3.93 Ohm in series (Q of
32 at 200 MHz) and 5.6 pF. A limiting negative conductance (2 mS, limited at 120 uA) keeps it
oscillating at about 1.2 Vpp. The deck runs transients at 0.5, 0.6, 0.9, 1.0, 1.3 and 1.4 V of
tune, sweeps a copy of the varactor by AC over the tap +- 0.5 V at each, and measures the
tank's small-signal admittance and the two MIMs. The post script
(fringetank/analysis/prediction.py) takes the frequency from the zero-crossing code
(fringetank/analysis/zerocross.py: 20 settle cycles after the unsaved first 0.3 us, then a
window of 80 cycles, with the 10 ppm settle test between its halves), reads the channel's swing
from the same window, and predicts the carrier from the small-signal tank capacitance less the
section's small-signal share, plus its averaged share at that swing. The fixed capacitance is
never fitted to the transient.

The post script gave these gains on the extracted varactor_medium, with ``signoff sim
signoff/primitives.toml lc_varactor --corner CORNER`` at commit b556eaf. The error is that of
the large-signal prediction against the transient.

.. list-table::
   :header-rows: 1

   * - Corner
     - Tune (V)
     - Transient (MHz/V)
     - Large-signal (MHz/V)
     - Small-signal (MHz/V)
     - Error (%)
   * - tt
     - 0.5 to 0.6
     - 0.369
     - 0.384
     - 0.244
     - +4.1
   * - tt
     - 0.9 to 1.0
     - 1.385
     - 1.334
     - 1.648
     - -3.6
   * - tt
     - 1.3 to 1.4
     - 0.241
     - 0.252
     - 0.199
     - +4.3
   * - ss_cold
     - 0.5 to 0.6
     - 0.191
     - 0.195
     - 0.098
     - +2.2
   * - ss_cold
     - 0.9 to 1.0
     - 1.552
     - 1.517
     - 2.011
     - -2.2
   * - ss_cold
     - 1.3 to 1.4
     - 0.292
     - 0.308
     - 0.223
     - +5.5
   * - ff_hot
     - 0.5 to 0.6
     - 0.590
     - 0.607
     - 0.513
     - +2.9
   * - ff_hot
     - 0.9 to 1.0
     - 1.110
     - 1.074
     - 1.198
     - -3.3
   * - ff_hot
     - 1.3 to 1.4
     - 0.201
     - 0.209
     - 0.178
     - +4.4

The large-signal prediction stays within 5.6 percent of the transient at every point, and
within 3.7 percent at the steep middle pair. The small-signal curve overstates the middle pair's
gain and understates the flat pairs, because the swing of 0.17 to 0.20 V peak at the channel
spreads the step. At 0.9 V the small-signal gain over the large-signal one is
1.83 dB at tt, 2.45 dB at ss_cold and 0.95 dB at ff_hot (equation 3
of the paper), the destination-SNR overestimate that a small-signal design would make with
this section. Each transient carrier lies within 0.03 percent of the tank's small-signal
resonance, and every window passed the 10 ppm settle test.

Limits of the study
-------------------

- The tank swings are the plan's first-cut figures and not the core's, which the osc bench
  will measure.
- Mismatch, the MIMs' corners, the ladder's and bias resistors' own tolerance and the
  inductor's spread are not in the study's prediction.
- Scaling the 12-finger table by the finger count leaves the end dummies and the ring
  junctions at the 12-finger share.
- The lc_varactor bench holds one section, whose steps are far sharper than the sum of four,
  so its flat points (0.5 and 1.3 V) have small gains and the errors there are relative to
  small figures.
