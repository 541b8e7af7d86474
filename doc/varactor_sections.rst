Varactor sections
=================

The varactor is three sections of nfet_01v8 fingers (W 5 um, L 1 um), each in its own deep
n-well cell of the library. Every gate is on vtune. Each channel is coupled to the tank by a
MIM capacitor, held to vss at RF by a fixed MIM capacitor, and biased through a res_xhigh_po
resistor from a tap of a ladder that runs from vref to vss. The bodies are on vbody at 0 V.
A section turns on where vtune passes its tap by a threshold, and the three taps stagger those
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
     - 12 fingers (as varactor_medium)
     - 0.35
     - 0.40
     - 7.0
   * - 2
     - 0.35
     - 10 fingers
     - 0.30
     - 0.10
     - 9.5
   * - 3
     - 0.80 (vref)
     - 10 fingers
     - 0.30
     - 0.10
     - 20.0

vref is 0.8 V, held by the board, and the ladder is 16 res_xhigh_po units of about 1 kOhm, so
each tap is a whole number of 50 mV units and the top tap is vref itself. Section 1's channel
sits at the body's level and must not swing 0.3 V below it, so it has the smallest coupling
ratio and the largest fixed capacitor. The upper sections may swing further, and their larger
coupling ratio gives more tuning for each finger and for each picofarad that the varactor adds
to the tank.

The varactor must fit the tank. At code 0 the tank holds about 4.9 pF for the top of the band,
of which C1 and C2 in series take 3.1 pF (6.2 pF each, a little under the plan's first cut of
7.5 pF), the bank 0.60 pF (C(0) of the bank bench at tt), the tank pad 0.3 pF and M1 about
0.15 pF. That leaves about 0.75 pF, and the study holds the sections' small-signal share of the
tank at tt and 0.9 V to at most 0.6 pF. The chosen sections take 0.564 pF.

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
  case is run at both tank swings, 0.33 V peak (0.66 Vpp) and 0.75 V peak
  (1.5 Vpp), so each code is judged at the swings of both. 0.66 Vpp is the first-cut swing of
  code 7 at ss_cold. The reference current is about 1.9 times higher at ff_hot, and a tail slice
  switched with each bank bit holds code 0 near code 7, so 1.5 Vpp is the most that the core
  may swing at any code. The osc bench must confirm both ends.
- The gain ratio is the largest over the smallest magnitude of the six 0.2 V step gains from
  0.3 to 1.5 V. The bounds are the stress row (gate to channel at most 1.95 V, taken as
  |vtune - tap| plus the channel swing) and the forward row (the channel less than 0.3 V below
  vbody), every tap at most 1.6 V, and the tank budget of 0.6 pF.
- The top section's step must fall inside the tune range at ss_cold. A section's step is read
  from the two-dimensional table as the tune voltage whose inversion edge along the channel
  axis lies at its tap (finding 15), so the body effect of the tap's height is included.
- Taps were chosen by coordinate descent on a 50 mV grid from fixed starts. The coupling and
  fixed capacitors and the finger counts were picked from trial runs of the same search over
  three and four sections, couplings of 0.15 to 0.35 pF, fixed capacitors of 0 to 0.5 pF and 4
  to 12 fingers a section, for the least worst ratio with a mid-tune gain of about 1.2 to
  4.2 MHz/V inside the budget. Those trial scripts are not kept in the repository, and only
  the chosen design is re-run by ``make study``.

``make study`` runs the cvmap bench at the three corners with ``signoff sim`` and then
``python3 -m fringetank.analysis.sections build/study/cvmap doc/varactor_sections``, which
writes the tables below (doc/varactor_sections/varactor_sections_tables.rst, a generated file)
and the plot.

Results
-------

.. include:: varactor_sections/varactor_sections_tables.rst

In the first table both arrangements use the same sections (10 fingers, 0.3 pF coupling,
0.1 pF fixed), only the taps are searched, and the tank budget is lifted so that the two
arrangements are compared on their shape alone. With the gates on the tank side and taps of at
most 1.6 V, no section switches above about 0.9 V of tune and the worst ratio stays above 60,
as the review's finding 13 said. With the gates on vtune, three to five sections give 1.64 to
1.73, with ss_cold the worst corner for three and four sections and ff_hot for five, but
section 1's channel then dips 0.279 V below the body, close to the forward bound, and four or
five such sections take more than the budget. The chosen design gives section 1 the smaller
coupling ratio and meets the row with three sections.

.. image:: varactor_sections/varactor_sections.png

The left plot gives the channel capacitance of 12 fingers at taps of 0.35 and 0.8 V at tt,
small signal and averaged over 0.1 and 0.3 V peak. The averaging spreads each step over the
swing, which flattens the peak gain of a section and widens its reach. The right plot gives
the predicted carrier of the chosen design against vtune, less its value at 0.3 V, at the
three corners and both bank ends.

Bias network and loading
------------------------

Each bias resistor is set so that the resistor and its tap's Thevenin resistance, with the
channel node's capacitance, settle with 10 ns at tt. The tank then sees each bias path as
about its resistance over the square of its coupling ratio, and the three together load the
tank with about 26 kOhm. The tank's own Rp is 2.5 to 3.9 kOhm, so the bias paths lower it by 9
to 13 percent, which the core's start-up margin at ss_cold and code 7 must carry. The study
first set 30 ns (78 kOhm), and the core's tuning bench, whose settling is eight of these time
constants a tune step, took it to 10 ns. In scratch runs of the core
at tt and code 0 (at no commit), the carrier came within 10 ppm of its final value about
100 ns after a 0.2 V tune step with 30 ns and 1 kOhm on vtune, about 55 ns after it with 15 ns
and 200 Ohm, and about 50 ns with 10 ns and 200 Ohm.

Cost
----

The varactor adds 32 fingers. In the schematic that is three varactor instances (38 devices
with the end dummies, as Magic extracts them), six MIM capacitors at the channel nodes
(764 um2), three bias resistors and a ladder of 16 units. The decoupling rule asks for ten
times the gate capacitance of the 32 fingers, 13.4 pF, on each of vtune and vbody, which is
about 13200 um2 of MIM for both. With the channel MIMs that is about 0.014 mm2, against the
area stretch row's 0.04 mm2 for the whole core, and the decoupling is most of it (finding 19).

Body level
----------

vbody stays at 0 V. A higher body would lower the body effect of the upper taps, but section
1's channel would then have to sit higher to keep its forward margin, and every tap and step
would move up by the same amount, out of the tune range at the top. Only the 0 V level was
simulated.

Bench oscillator
----------------

benches/lc_varactor.sch wires one section as the core will wire its upper sections, with tap
0.35 V, varactor_medium (12 fingers), a 0.3 pF coupling MIM (12 by 12 um), a 0.1 pF fixed MIM
(7 by 7 um), a res_xhigh_po_0p35 bias resistor of L 5.8 um (about 43 kOhm, for 30 ns), the gate
behind 1 kOhm with four 25 by 25 um MIM units of decoupling, and the body on 0 V. The tank is
100 nH with 3.93 Ohm in series (Q of 32 at 200 MHz) and 6.1 pF. A limiting negative conductance (2 mS, limited at 120 uA) keeps it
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
signoff/primitives.toml lc_varactor --corner CORNER`` at commit 520bb64. The error is that of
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
     - 1.303
     - 1.382
     - 0.992
     - +6.1
   * - tt
     - 0.9 to 1.0
     - 1.748
     - 1.570
     - 1.810
     - -10.2
   * - tt
     - 1.3 to 1.4
     - 0.167
     - 0.178
     - 0.141
     - +7.0
   * - ss_cold
     - 0.5 to 0.6
     - 1.132
     - 1.217
     - 0.466
     - +7.6
   * - ss_cold
     - 0.9 to 1.0
     - 2.247
     - 2.025
     - 2.939
     - -9.9
   * - ss_cold
     - 1.3 to 1.4
     - 0.210
     - 0.233
     - 0.164
     - +10.8
   * - ff_hot
     - 0.5 to 0.6
     - 1.408
     - 1.422
     - 1.553
     - +1.0
   * - ff_hot
     - 0.9 to 1.0
     - 1.041
     - 1.067
     - 1.081
     - +2.5
   * - ff_hot
     - 1.3 to 1.4
     - 0.134
     - 0.139
     - 0.120
     - +4.4

The large-signal prediction stays within 10.8 percent of the transient at every point and
within 10.2 percent at the steep middle pair, well inside the 25 percent that the core's
prediction row allows. The small-signal curve overstates the middle pair's gain and
understates the flat pairs at tt and ss_cold, because the swing of 0.17 to 0.33 V peak at the
channel spreads the step. At 0.9 V the small-signal gain over the large-signal one is
1.24 dB at tt, 3.23 dB at ss_cold and 0.11 dB at ff_hot (equation 3 of the paper), the
destination-SNR overestimate that a small-signal design would make with this section. Each
transient carrier lies within 0.09 percent of the tank's small-signal resonance, and every
window passed the 10 ppm settle test.

Tuning curves on the core
-------------------------

The core's tuning bench runs the chosen sections in vco_core with its own bank, tail and board,
and the table below sets its curves at tt and ss_cold (100 nH) against the study's prediction
for its two tanks. The study's code 0 and code 7 stand for a tank of 4.9 and 9.7 pF at the swing
it assumed (1.5 and 0.66 Vpp), while the bench's swing is the core's own. The bench figures come
from ``signoff run signoff/vco.toml`` at commit f1eb005 and the study's from the cvmap tables of
commit 520bb64, through ``make curves`` (python3 -m fringetank.analysis.curves, which also writes
tuning_points.csv and the plot).

.. include:: varactor_sections/tuning_curves.rst

.. image:: varactor_sections/tuning_curves.png

- At tt the bench's mid-tune gain lies 5 percent over the study's at code 0 and 9 percent over
  it at code 7, and its gain ratios (1.32 and 1.34) lie under the study's (1.36 and 1.38).
- At ss_cold the core swings 0.89 Vpp at code 0, not the 1.5 Vpp that the study took, and a
  smaller swing averages the C-V curve over less of its step, so the bench's mid gain at code 0
  is 21 percent over the study's (4.39 against 3.62 MHz/V). At code 7, where the two swings are
  closer (0.87 against 0.66 Vpp), the gains are 1.56 and 1.49 MHz/V.
- The bench's worst ratio over every corner and inductor is 1.53 (ff_hot, 105 nH, code 1),
  close to the study's worst prediction of 1.512 (ss_cold) and well under the row's 3.
- At every corner, inductor and code the carrier falls at each of the nine tune steps, so the
  gain keeps its sense over the band.

Limits of the study
-------------------

- The tank swings are the plan's first-cut figures and not the core's, which the osc bench
  will measure.
- Mismatch, the MIMs' corners, the ladder's and bias resistors' own tolerance and the
  inductor's spread are not in the study's prediction.
- Scaling the 12-finger table by the finger count leaves the end dummies and the ring
  junctions at the 12-finger share.
- The lc_varactor bench holds one section, whose step is far sharper than the sum of three,
  so its gain at 1.3 V, past the step, is small and the error there is relative to a small
  figure.
- The tank budget rests on C1 and C2 of 6.2 pF and on the first-cut figures of the pad and M1.
  The core's small-signal AC run of the tank will replace them. The core now runs with C1 and
  C2 of 7.5 pF and a larger bank, which lowers every carrier (see Tuning curves on the core).
