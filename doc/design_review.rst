Design review findings
======================

The plan's review (Design review of the architecture, ../shared/design-review.md) now holds
twenty-six findings. The table below keeps the nine of its section Findings, from the first reading
before any design work, with the failing case, the fix, and the test or run that covers each
one. Findings 10 to 12 (section Later findings) are the three cases of the second review
below. Findings 13 to 19 come with the section study (step 5 of the order of work),
finding 20 with the core (step 6), and findings 21 to 26 with the core's layout (step 7). Where a part is not built yet, the last column names the
step that adds it, and the matching row stays on signoff/pending until then.

.. list-table::
   :header-rows: 1
   :widths: 4 22 6 30 28

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - Off bank drains pulled to VDD ride the tank swing, so gate to drain of an off switch
       reaches 2.2 to 2.5 V. At 1.98 V on the ff corners any device across the rails was over
       1.95 V with no swing.
     - High
     - Off drains go to a mid-rail node from a shared res_xhigh_po divider. The ff corners run
       at 1.95 V. Stress is taken per terminal pair.
     - Partly built. The mid-rail divider is in capbank (step 4), and the bank bench
       (benches/bank.sch) prints the off switches' vgd_max_v and vbd_max_v at code 0 with
       1 Vpp on top: at most 1.388 V and 1.414 V over the seven corners (ff_cold), in the run
       of commit d08dfb9 recorded in the README. The core's real swing, up to about 1.8 Vpp at
       code 0, is not in that bench (tests/misses.md). Not built yet: the stress row of the
       osc bench, step 6 (vco:spec:stress on the pending list).
   * - 2
     - One varactor section gives a worst step-gain ratio of 4 to 20 against the limit of 3.
     - High
     - Three or more sections on staggered ladder taps, with the body level chosen by a study.
     - Partly built. The section study (doc/varactor_sections.rst, step 5) chose three
       sections with their gates on vtune, which predict a worst ratio of 1.512 at ss_cold,
       code 7 and 0.66 Vpp, from the cvmap bench's extracted tables at commit 520bb64. On the
       core's schematic the tuning bench's worst ratio is 1.53 (ff_hot, 105 nH, code 1) at
       commit f1eb005 (README). On the extracted core the worst ratio is 1.48 (ss_cold,
       95 nH) at commit 25c94c4 (README), and the row is met.
   * - 3
     - At ff with the inductor 5 percent low, the lowest carrier sat at 174.8 to 175.5 MHz,
       over the 174 MHz limit, because the MIM's low corner shrinks the bank.
     - Medium
     - The bank grows to about 4.5 pF and the band plan to about 162 to 228 MHz.
     - Met on the schematic. The case recurred on the core: with C1 and C2 of 6.2 pF and
       18 um bank units the tuning bench read 180.55 MHz at ff_cold and 95 nH. C1 and C2 of
       7.5 pF and 18.5 um units give 171.64 MHz there and 219.55 MHz at the top (ss_hot,
       105 nH), in the run of commit f1eb005 recorded in the README. On the extracted core at
       commit 25c94c4, band_low holds at 168.21 MHz (ff_cold, 95 nH) and band_high misses at
       209.79 MHz (ss_hot, 105 nH); the next part of step 7 restores the band.
   * - 4
     - A quarter-width M1 still starts at ss with a margin near 1.4, so the quarter-width
       faults would not fail.
     - High
     - No fix to the design. The case is run on the schematic at ss_cold and code 7, and the
       faults stay listed misses with their figures where they still pass.
     - Not built yet. Step 6 (schematic run) and step 7 (the two fault entries).
   * - 5
     - A dead core gave too few crossings and a void run, which counts as no catch, and a
       missing frequency printed as zero would pass band_low.
     - High
     - Swing, supply and stress use fixed time windows. A missing frequency is never printed.
       A core that never starts prints t90 as the run length.
     - Partly built. The zero-crossing code (fringetank/analysis/zerocross.py, step 5) refuses
       too few crossings, a flat trace and a missing or garbled table, and never prints a
       missing frequency (tests/test_zerocross.py). The osc bench's swing, supply and stress
       use a fixed window of 50 ns (fringetank/analysis/osc.py), and the tuning bench fails a
       run whose window is unsettled or short of crossings. Not built yet: the startup bench.
   * - 6
     - The CI budget counted 21 tuning runs where the plan needs 168, about 143 minutes on two
       cores against 60.
     - High
     - Runs times length recounted at 3.7 s per simulated microsecond, models loaded once per
       corner and inductor, and cheaper benches before the core joins CI. No corner, sample or
       row is dropped.
     - The README's budget table. The plan's rate of 3.7 s per simulated microsecond did not
       hold: the core's 117 res_xhigh_po units cost ngspice a nonlinear expression each at
       every step, and one 0.6 us osc run took 28 s. The core's schematic now joins the
       resistor chains (37 devices), the tuning bench runs one deck a corner and inductor with
       one model load, settles 100 ns a step on a 10 ns bias network, and takes 8-cycle
       windows; one tuning deck took 187 s on two cores at commit f1eb005. No corner,
       inductor, code or row is dropped.
   * - 7
     - After a bank code change the 4-unit bit's drain recharges with a time constant near
       0.5 us, so packed windows fail as unsettled.
     - High
     - Each bank code has its own run from its own operating point. No bench changes the code
       inside a run.
     - Partly built. The bank bench (benches/bank.sch) runs each code from its own
       operating point and AC run, and changes no code inside a transient. The zero-crossing
       code (step 5) holds every window to the 10 ppm settle test between its halves. The
       osc and tuning benches run each code as its own transient from its own operating
       point (benches/osc.sch, benches/tuning.sch).
   * - 8
     - nfet bypass switches in the trim string see a source at 0.8 V or more and reach
       15 to 35 kOhm, so the trim did nothing at ss_cold.
     - Medium
     - pfet_01v8 bypass switches, and a trim bench that biases the string from VDD into a
       diode-connected unit device.
     - Built in step 3. trim_medium has pfet_01v8 bypass switches, and the trim bench
       (benches/trim.sch) biases the string from VDD into mirror_medium's diode. In the run of
       commit d25be64 recorded in the README, trim.ratio was 2.134 to 2.141 and trim.dnl_lsb
       0.065 to 0.164 over the seven corners, 0.164 at ss_cold, so the trim works there. The
       trim_dnl_mc row adds 30 mismatch samples at tt (figures in the README).
   * - 9
     - gm/Id of M1 is at most about 18 per volt, so a start-up margin of 3 was out of reach.
     - Medium
     - Tail current of 250 to 400 uA for a margin of 2 or more at ss_cold, code 7, 95 nH.
     - Not built yet. Step 6 (startup and swing rows at the ss corners).

Second review of the plan
-------------------------

A second reading of the plan and the specification raised three cases. Each was run as the
shortest simulation that shows it, by ``python3 probes.py`` in doc/review2 at commit 93160ee
(figures in doc/review2/results.txt). All three concern the core, which is not built yet, so each rule
below is written into the core's description (doc/core.rst) and each case is named on the
pending rows that the core's benches will close.

.. list-table::
   :header-rows: 1
   :widths: 4 36 30 30

   * - Case
     - What the probe showed
     - Rule for the core
     - Pending rows
   * - 1
     - Taps that hang from VDD move with the supply. One W=5 L=1 finger switches at
       1.12 V of tune at tt with a 1.8 V gate (the plan assumed about 1.3 V), at 0.92 V at
       ss_cold with 1.62 V, and at 1.29 V at ff_hot with 1.95 V. At ff a 1.95 V tap and 0.3 V
       tune leave 0.3 V of gate amplitude under the stress limit. The case holds.
     - The ladder is fed from a fixed level of at most 1.6 V, and the section study uses each
       corner's real taps, temperature and swing, with stress as a bound. The study
       (doc/varactor_sections.rst, at commit 520bb64) hangs a ladder of 16 units from vref at
       0.8 V, with taps of 0, 0.35 and 0.8 V at every corner. Its largest gate to channel
       voltage is 1.680 V, at 1.5 V of tune and 1.5 Vpp on the tank at ff_hot, and the worst
       predicted gain ratio is 1.512.
     - vco:spec:gain_ratio, vco:spec:stress
   * - 2
     - At ff with a 1.95 V board supply, bond wires and 2.4 mA of 170 MHz return current, the
       die rails peak 7.7 mV over 1.95 V with no decoupling, 11.6 mV with 100 pF (a resonance
       near 290 MHz with the wires) and 0.7 mV with 3 nF. A device whose terminals span the
       rails can't meet the stress row. The case holds.
     - No device has a terminal pair across the rails. M1 sits in its own deep n-well with its
       body on its source, a fixed resistor sits above the trim switches, and the bank inputs
       are divided on chip to just under VDD.
     - vco:spec:stress
   * - 3
     - With 12 W=5 L=1 fingers at 170 MHz and 1 kOhm in the tune path, the varactor loads the
       tank with 5.8 kOhm at 0.3 V tune, which lowers a start-up margin of 2.0 to 1.4. At
       0.9 V tune the channel is depleted and the loss is small (182 kOhm). The case holds at
       the low end of the tune range.
     - vtune is decoupled on chip to vss by a MIM of at least ten times the varactor, the
       datasheet states a largest tune source resistance, and every core bench drives vtune
       and vbody through that resistance and their bond wires.
     - vco:spec:startup, vco:spec:swing, vco:spec:gain_mid_low

Findings 13 to 19
-----------------

Finding 13 is one of the later findings, 14 to 16 came from the review of the changed plan,
and 17 to 19 from a first-cut core netlist that the review ran. The section study
(doc/varactor_sections.rst) covers the varactor's share of them. Its figures come from
``make study`` and ``signoff sim signoff/primitives.toml lc_varactor`` at commit 520bb64, on
the extracted varactor_medium.

.. list-table::
   :header-rows: 1
   :widths: 4 22 6 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 13
     - With the gates facing the tank and taps of at most 1.6 V, no section switches above
       about 0.9 V of tune, so the gain collapses at the top of the range.
     - High
     - Gates on vtune, channels coupled to the tank by MIM and biased from ladder taps.
     - The section study. With the same 10-finger sections, the gates on the tank side give a
       worst ratio of 66.7 to 84.0 for three to five sections, and the gates on vtune 1.64 to
       1.73, with stress at most 1.630 V and forward at most 0.279 V. The gain_ratio, stress
       and forward rows of the core are pending (step 6).
   * - 14
     - A tail device with its drain on the source pin and its source and body on vss has
       |Vds| and |Vbd| of about 1.95 V plus the rail bounce at ff and code 0.
     - High
     - A cascode nfet_01v8 in its own deep n-well with its body on its own source.
     - Not built yet. The core's schematic and the stress row of the osc bench, with a unit
       case of a device between a source pin that touches VDD and vss (step 6).
   * - 15
     - A C-V table swept with the channel at the body's level misplaces the top section's
       step, because the body effect raises the threshold with the tap's height.
     - Medium
     - Two-dimensional tables at the body level under study, and a top tap whose step falls
       inside the tune range at ss_cold.
     - The cvmap bench and the study. On the extracted tables the step of a tap of 0 V lies at
       0.450 V of tune at tt and of 0.8 V at 1.425 V, so the tap's height adds about 0.18 V to
       the threshold. The chosen top tap of 0.8 V steps at 1.475 V at ss_cold, and a tap of
       0.85 V would step above 1.5 V there. The method refuses a table that does not span the
       swing (tests/test_largesignal.py).
   * - 16
     - A bias network of 100 ns leaves two halves of a tuning window 13 to 27 ppm apart, so
       every window fails the 10 ppm settle test.
     - Medium
     - The bias network near 30 ns, the settling set from the slowest time constant, and the
       bias resistors' tank loading charged to the start-up margin.
     - Each section's bias resistor with its tap's source resistance now gives 10 ns at tt,
       and the three load the tank with 25.9 kOhm (the study). vtune's largest source
       resistance is 200 Ohm (2.9 ns into its decoupling). The tuning bench settles each step
       for 100 ns, ten of those time constants, and every window of the run at commit f1eb005
       passed the 10 ppm test, the worst at 8.84 ppm (ff_cold, 105 nH, code 1 at 0.8 V). The
       least swing of the osc bench is 0.78 Vpp at ss_hot; the startup row is not built yet.
   * - 17
     - With one tail current for every code, the swing at code 0 reached 2.25 Vpp at ff, which
       put an off bank switch over the stress and forward limits.
     - High
     - The swing at code 0 is held under about 1.8 Vpp at ff, for example by a tail slice
       switched with each bank bit, with the start-up margin kept at code 7.
     - Not built yet. The core's schematic and the osc bench (step 6). The study takes
       1.5 Vpp as the largest tank swing at any code, at which section 1's channel dips
       0.257 V below vbody.
   * - 18
     - With a coupling capacitor and no fixed capacitor, the coupling ratio falls as a section
       turns on, and the worst ratio was 3.9 to 4.1 at ff.
     - High
     - Each section is modelled as connected, with a fixed capacitor at the channel node. The
       review proposed a fourth section near 1.1 V, and the study meets the row with three,
       whose top section steps at 1.35 to 1.475 V over the corners.
     - The study models the coupling ratio (fringetank/analysis/largesignal.py). At 0.9 V of
       tune and tt it is 0.243 for section 1, which carries the larger fixed capacitor, and
       0.403 and 0.600 for the upper two. The worst predicted ratio is 1.512 at ss_cold and
       1.501 at ff_hot, where the 1.3 to 1.5 V step gives 2.46 to 2.94 MHz/V at code 0 and 0.90
       to 1.07 MHz/V at code 7. The gain_ratio row at the ff corners is pending (step 6).
   * - 19
     - Couplings of 1.5 to 3 fF a finger needed 450 fingers and 240 pF of decoupling on each of
       vtune and vbody.
     - High
     - A swing close to constant over the codes, a larger coupling ratio, and a report of the
       fingers, MIM area and device count.
     - The study. It holds the sections to 0.6 pF of the tank at code 0, and the chosen
       varactor takes 0.564 pF with 32 fingers, 38 MOS devices with the end dummies, 764 um2 of
       coupling and fixed MIM and 13.4 pF of decoupling on each of vtune and vbody (13215 um2
       for both). The area stretch row is pending with the core's layout.

Findings 21 to 26
-----------------

Findings 21 to 26 came with the plan's section on the core's layout and extraction (step 7).
Their figures come from the runs named in each row; doc/core.rst gives the layout and the
extraction in full.

.. list-table::
   :header-rows: 1
   :widths: 4 22 6 30 28

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 21
     - A comparison with the bank extracted alone holds no resistance between the bank and the
       ports, so it cannot see the core's own return, which costs code 7 about 6 percent of
       its swing an ohm.
     - High
     - The reference is Magic's extraction of the whole core as placed: carriers against its c
       netlist, swings against its rc netlist on every net that the project's reduction keeps
       (tank, vss and the bank's three drains), solved with KLU.
     - ``make compare`` (fringetank/analysis/compare.py, tests/test_compare.py), which
       ``make test`` runs. In ``bash .ci/run`` at 017bb33, at tt and 100 nH and 0.3 V of tune,
       the project's netlist read code 0
       at 216.078 MHz against Magic's c netlist's 216.060 MHz (+0.008 percent) and code 7 at
       159.218 against 159.186 MHz (+0.020 percent), and swung 1.1466 against 1.1532 Vpp
       (-0.57 percent) and 1.2091 against 1.2048 Vpp (+0.35 percent) against the rc netlist.
   * - 22
     - Joining each bank pull-up chain whole puts half its substrate capacitance on the drain
       and lowers code 0's carrier by 0.13 percent.
     - High
     - The unit next to each bank drain stays a body of its own in both views (``APART`` in the
       Makefile for the extraction), and the comparison holds each drain's wire capacitance to
       Magic's within 3 fF.
     - The comparison: the drains hold 71.39, 137.91 and 270.23 fF in both netlists. With the
       drain units joined too, code 0 read 215.591 MHz against 216.092 MHz (-0.23 percent,
       scratch runs of the comparison deck).
   * - 23
     - The CI budget has no margin once the extracted core, the faults and the new benches are
       counted.
     - High
     - Fewer resistor bodies in both views: the core's trim string draws each segment as one
       body (14 bodies with the top resistor became 5), and the project's extraction merges
       fingers and joins the 0.35 um chains as the schematic does.
     - The README's budget table and CI's wall time on two cores.
   * - 24
     - A bank drain routed to the bias side adds about 8 fF of wire a 100 um to code 0.
     - Medium
     - The bank stays whole on the tank side, its pull-ups, dividers and MIMs included, and its
       drains never leave it.
     - The layout (fringetank/core_layout.py places the bank as its generator draws it) and
       band_high on the extracted core.
   * - 25
     - A merged device written with m alone keeps the mismatch of one finger.
     - Medium
     - Every merged kit MOS carries mult equal to m.
     - tests/test_extraction.py (merged fingers are written with m=N mult=N). The spread
       bench's sigma on the extracted core is held in the next step.
   * - 26
     - The carrier table of the schematic gives a realised Q under 31 once the benches run on
       the layout.
     - Low
     - The carrier table is rebuilt from the extracted core's tuning runs in the same landing.
     - ``fringetank.analysis.carriers --check`` in ``make test``. The extracted core's carriers
       sit 3.85 to 4.11 percent under the schematic's at code 0 and 1.62 to 1.93 percent at
       code 7.

Cases held on the core's schematic
----------------------------------

The osc bench on vco_core's schematic (``signoff run signoff/vco.toml`` on a copy of commit
4e0424b, nominal inductor) gave these figures for the cases of findings 10 to 12, 14 and 17.
The core has changed since (C1 and C2, the bank unit, the bias network and vtune's source
resistance), and these cases were not read again; the osc bench's rows at commit f1eb005 are
in the README.
Each device figure is the largest over the four runs (codes 0 and 7 at 0.3 and 1.5 V of tune),
read from the saved windows with fringetank.analysis.osc.

.. list-table::
   :header-rows: 1
   :widths: 8 46 46

   * - Finding
     - ff_hot (1.95 V, 85 C)
     - ss_cold (1.62 V, -20 C)
   * - 10
     - The taps hang from vref at 0.8 V. Section 1's largest gate to channel voltage is
       1.698 V (code 7, 1.5 V of tune), under 1.95 V.
     - 1.634 V (code 0, 1.5 V).
   * - 11
     - No device spans the rails. M1's largest pair is 0.934 V, the bank's off switches reach
       1.818 V (|Vds|), and the greatest stress of all is 1.826 V over the three inductors.
     - M1 0.840 V, bank switches 1.488 V.
   * - 12
     - vtune and vbody were driven through 1 kOhm (200 Ohm since commit 0c0c208) behind their
       bond wires and decoupled by about 14.5 pF of MIM each. The least swing is 1.798 Vpp.
     - The least swing is 0.970 Vpp (code 7, 0.3 V), against the 0.4 Vpp of the swing row.
   * - 14
     - The cascode takes the source pin's excursion: its |Vds| reaches 1.427 V, while the
       mirror's devices stay under 0.75 V on every pair.
     - Cascode 1.119 V, mirror 0.744 V.
   * - 17
     - With slices of 1, 1 and 2 mirror units the code-0 swing is 1.80 Vpp. An off bank switch
       reaches 1.818 V |Vds| at code 0 and 1.5 V, and its drain junction 0.005 V forward.
     - 1.488 V |Vgd|, 0.003 V forward.

A hand figure for the top varactor section (tap 0.8 V) at ff_hot, code 7 and 1.5 V of tune:
the channel swings 0.363 V about its mean, so its gate to channel voltage peaks near
1.5 - (0.8 - 0.363) = 1.063 V. The bench's terminal voltages give 1.014 V. The channel's mean
sits 36 mV above the tap, and with that mean the hand figure is 1.027 V.
