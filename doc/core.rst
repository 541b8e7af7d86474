VCO core
========

The core is a common-drain NMOS Colpitts on a 1.8 V supply, as the plan describes it.
fringetank/core.py builds its schematic (cells/vco_core.sch and .sym, generated) from the
library's primitives with the core's own parameters, and fringetank/core_layout.py draws its
layout from the same primitives and parameters (see Layout). The rules below come from the
reviews of the plan (see doc/design_review.rst) and bind the schematic and the layout.

Schematic
---------

.. list-table::
   :header-rows: 1

   * - Part
     - Parameters
     - Nets
   * - M1
     - nfet_01v8, 20 fingers of W 5 um, L 0.15 um, in its own deep n-well
     - drain vdd, gate behind the gate stopper, source and body on source
   * - Gate stopper
     - res_xhigh_po_5p73 of L 0.62 um, about 250 Ohm
     - tank to M1's gate
   * - Cascode
     - nfet_01v8, 4 fingers of W 5 um, L 0.15 um, in its own deep n-well
     - drain source, gate vcasc, source and body on tail
   * - Cascode gate
     - res_xhigh_po_0p35 of L 105 um and 175 um (3 and 5 units of 35 um) from vdd to vss,
       10 by 10 um MIM to vss
     - vcasc, 5/8 of VDD
   * - Tail mirror
     - the library mirror with W 6 um, L 5 um fingers, 1 to 8
     - in iref, out tail
   * - Tail slices
     - mirror units of 4 fingers: 1, 1 and 2 units, each behind an nfet_01v8 switch of 2 fingers
       (W 5 um, L 0.15 um) gated by bank[0], bank[1] and bank[2]
     - gates on iref, switches into tail
   * - Reference
     - the library trim string (units of L 2.5 um, switches of 8 fingers) with two fixed units
       at its top, each segment drawn as one body (see Trim string)
     - a on vdd, b into iref
   * - Coarse bank
     - the library bank with 18.5 by 18.5 um units and switches of 24 fingers a unit
     - top on tank
   * - Varactor
     - three sections, their ladder and decoupling (see Varactor)
     - gates on vtune, channels behind MIM to tank, bodies on vbody

The board holds C1 and C2 at 7.5 pF each, vref at 0.8 V and vbody at 0 V. The largest source
resistance allowed on vtune (and on vbody) is 200 Ohm, and every core bench drives both through
it. Into vtune's 14.5 pF of decoupling that is a time constant of 2.9 ns, under the varactor's
bias network (10 ns), so the tuning bench's settling is set by the bias network.

The schematic joins each chain of res_xhigh_po_0p35 units of L 35 um into one device of the
summed length: the cascode divider (above), the bank's pull-ups and the lower legs of its gate
dividers. The unit on each bank drain stays a device of its own, so that an off drain sees one
unit's substrate capacitance and not half the chain's. The layout may draw the units, because
signoff's LVS merges series resistors, or one bent resistor of the same length.

The tail is 8 mirror units at code 0 and 12 at code 7, so the current follows the bank's loss.
Over every corner, inductor, code and tune step the tuning bench's swing runs from 0.74 Vpp
(ss_hot, 95 nH, code 6 at 0.3 V) to 1.83 Vpp (ff_cold, 105 nH, code 7 at 1.5 V).
The cascode's gate sits at 5/8 of VDD. At 1/2 of VDD, a first osc run at ss_cold (at no
commit) left the mirror's output near triode, with 0.18 to 0.20 mA of supply and 0.36 to
0.38 Vpp of swing at code 7.

Varactor bias
-------------

- The ladder that biases the varactor sections is fed from a fixed level of at most 1.6 V and
  not from VDD, so that its taps, and with them the sections' switch points, hold still over
  the supply corners.
- The section study takes each corner's real taps, temperature and swing, and keeps the top
  section's gate to channel voltage under 1.95 V as a bound.

Varactor
--------

The section study (doc/varactor_sections.rst) chose three sections with their gates on vtune and
their channels coupled to the tank. Every section is a varactor cell of the library with W 5 um,
L 1 um fingers. The core holds the sections in its own parameters (section_taps in ladder units,
section_fingers, coupling_sides and fixed_sides in um of square cap_mim_m3_1, bias_lengths in um
of res_xhigh_po_0p35, ladder_units), and tests/test_core.py holds them equal to the study's
result, the capacitances through the MIM sizing rule (core.mim_side).

.. list-table::
   :header-rows: 1

   * - Section
     - Tap (V)
     - Fingers
     - Coupling MIM (pF)
     - Fixed MIM (pF)
     - Bias resistor (kOhm)
   * - 1
     - 0.00 (vss)
     - 12
     - 0.35
     - 0.40
     - 7.0
   * - 2
     - 0.35
     - 10
     - 0.30
     - 0.10
     - 9.5
   * - 3
     - 0.80 (vref)
     - 10
     - 0.30
     - 0.10
     - 20.0

- The taps sit on a ladder of 16 units of about 1 kOhm from vss to vref, with vref held by the
  board at 0.8 V. The core draws it as one res_xhigh_po_1p41 between each pair of taps, 4.9 um
  (7 units) from vss to the 0.35 V tap and 6.3 um (9 units) from there to vref, about 16.6 kOhm
  in all and 48 uA from vref. Two resistors carry two pairs of heads where 16 units carry 16,
  which puts the tap at 0.3503 V. The top tap is vref itself.
- vbody is held at 0 V by the board.
- The sections present about 0.56 pF to the tank at tt. The study's tank budget took C1 and C2
  of 6.2 pF each. The tuning bench then showed the band's bottom missed at ff and 95 nH and the
  mid gain of code 0 over its limit at ss_cold, so C1 and C2 grew to 7.5 pF and the bank unit
  to 18.5 um (see Tuning).
- The study holds the tank's swing between 0.66 and 1.5 Vpp at every code and corner, which a
  tail slice switched with each bank bit must give. Section 1's channel dips 0.257 V below
  vbody at 1.5 Vpp, so the forward bound is reached near 1.75 Vpp.
- Each bias resistor, with its tap's source resistance, gives the channel node a time constant
  of 10 ns at tt. Together the three bias paths load the tank with about 26 kOhm, which the
  start-up margin must carry. The study first took 30 ns (78 kOhm); the tuning bench's cost
  took it to 10 ns (see Tuning).
- vtune and vbody each have at least 13.4 pF of MIM to vss, ten times the gate capacitance of
  the 32 fingers.

Devices across the rails
------------------------

- No MOS device has a terminal pair that spans vdd and vss, because the ff corner runs at
  exactly the 1.95 V stress limit and any rail ripple then exceeds it.
- M1 sits in its own deep n-well with its body tied to its source.
- A fixed resistor sits above the trim string's bypass switches.
- The bank's logic inputs are divided on chip to slightly below VDD.

Tune port
---------

- vtune is decoupled to vss on chip by a MIM capacitor of at least ten times the varactor's
  largest capacitance, so that the tank current does not return through the tune source.
- The datasheet states the largest source resistance allowed on vtune.
- Every core bench drives vtune and vbody through that resistance and through the bond-wire
  model of the other pins.

Bias current
------------

- The tail is fed from mirror and trim cells drawn by the library. The medium sets give a
  reference of 19.9 to 37.3 uA at the default trim code over the seven corners in simulation,
  and 1 to 8 of it at the mirror's output (see the README for the run).
- ngspice holds the res_xhigh_po string flat over temperature (tests/misses.md), while the
  kit's coefficients make it about 12 % higher at -20 C and 14 % lower at 85 C than at 27 C.
  The core's current budget therefore takes the reference as about 17.8 uA at ss_cold and
  about 43 uA at ff_hot, and the start-up margin at ss_cold and the supply row at ff_hot are
  checked against those hand figures as well as the simulated ones.

Coarse bank
-----------

The bank is capbank (fringetank/primitives/capbank.py). The core takes its top port on the
tank and its vss on the core's vss. The points below come from the bank's parameters and the
bank bench; the figures are in the README with the run that made them.

- Each bit is 1, 2 or 4 unit MIM capacitors from top to the drain of an nfet_01v8 switch
  (24 fingers of W 5 um, L 0.15 um for each unit in the medium set). The bank bench runs the
  medium set's 18 um units; the core's bank has 18.5 um units. The MIM's top plate is on
  top, on metal4, and its metal3 bottom plate on the drain, so that the bottom plate's
  capacitance to the substrate is switched with the bit and does not add to the tank at code 0.
- The pull-ups are 20, 10 and 6 res_xhigh_po_0p35 units of L 35 um (258 kOhm a unit at tt in
  ngspice) from the mid-rail node to the drains of bits 0, 1 and 2. An off bit's Q is then
  set by the pull-up and the drain's capacitance, and reads well over the on state's.
- The bank's current returns through a vss plane on metal4 over the decaps, joined to a bus of
  metal1 to metal3 under the switch rows, and the vss label sits on that plane at the bank's
  middle. The core joins its vss there. The bank's Q is judged with wire resistance
  (parasitics = "rc"), and where the core's vss meets the bank sets it: with 16 fingers a unit
  and the label on the guard ring's corner, q_min at ss_hot was 9.4; with a metal1 and metal2
  bus and the label at bit 2's middle it was 43.6, 59.6 with 24 fingers, and 37.8 with the
  label at the bus's end nearest bit 0. The metal4 plane gives 69 (signoff sim runs on the
  extracted cell at ss_hot while the bank was drawn, at no commit).
- After a code change a drain recharges through its pull-up and its bit's capacitance, with a
  time constant of about 4.0 us for bits 0 and 1 and 4.7 us for bit 2 (hand figures from the
  unit's resistance, the MIM and about 0.1 pF of drain per unit, which C(0) of the bench at tt
  implies). No bench changes the code
  inside a run, and a channel change in the product waits some 20 us.
- The mid-rail node comes from two dividers of two units each from vdd to vss, about 7 uA at
  1.8 V in all. It is decoupled to vss by a unit MIM. At code 7 the pull-ups of the three on bits
  load it to about 66 mV under VDD/2, from the hand formula 2 VDD/(4 + 1/20 + 1/10 + 1/6); the bench prints
  the figure (mid_sag_mv).
- Each bank input reaches its gate through 1 unit, with 11 units from the gate to vss, so a
  gate sees 11/12 of the input: 1.49 V at 1.62 V and 1.79 V at 1.95 V. A set bit draws about
  0.6 uA. Each gate has a unit MIM to vss, so that an off gate follows its drain by about
  0.1 V peak to peak at 1 Vpp on top (gate_ripple_mv) and not by the 0.29 V of the review's
  finding 17.
- With 1 Vpp on top at code 0 the off drains swing about their mid-rail level by the share
  1 - C(0)/C(7) of the swing. That holds in steady oscillation, where the osc bench starts each
  run. After a power-up at a code with bits off, the off drains start near the tank's level and
  settle to the mid-rail through their pull-ups over several microseconds; in that time the off
  bank switches exceed the stress row's 1.95 V at ff and tt, and while the supply ramps the
  cascode's body junction to the source pin is forward-biased beyond the forward row's 0.3 V.
  The bank bench reads the largest |Vgd| and |Vbd| of the off switches and the largest forward
  drain bias. The core's code-0 swing stays under about 1.8 Vpp at ff
  (finding 17), and the osc bench judges the stress and forward rows on the whole core.

Tuning
------

The tuning bench (benches/tuning.sch) runs each bank code from its own operating point and
steps vtune through 0.3, 0.5, 0.7, 0.8, 0.9, 1.0, 1.1, 1.3 and 1.5 V. The README gives its
figures at every corner and inductor; at commit f1eb005 every row holds on the schematic
(the table below). On the extracted core at commit 25c94c4 band_low (168.21 MHz at ff_cold and
95 nH), gain_mid_low (1.15 MHz/V at ss_hot and 105 nH), gain_mid_high (3.58 MHz/V at ss_cold and
95 nH) and gain_ratio (1.48 at ss_cold and 95 nH) hold, and band_high misses at 209.79 MHz
(ss_hot, 105 nH, code 0 at 0.3 V), because the extraction lowers code 0 by about 4 percent.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst on the schematic
     - Where
   * - band_low
     - at most 174 MHz
     - 171.64 MHz
     - ff_cold, 95 nH, code 7 at 1.5 V
   * - band_high
     - at least 216 MHz
     - 219.55 MHz
     - ss_hot, 105 nH, code 0 at 0.3 V
   * - gain_mid_low
     - at least 1.0 MHz/V
     - 1.37 MHz/V
     - ff_hot, 105 nH, code 7
   * - gain_mid_high
     - at most 5.0 MHz/V
     - 4.53 MHz/V
     - ss_cold, 95 nH, code 0
   * - gain_ratio
     - at most 3
     - 1.53
     - ff_hot, 105 nH, code 1
   * - band_overlap (stretch)
     - at least 0 MHz
     - -10.94 MHz
     - ss_hot, 95 nH

- The first tuning run, with C1 and C2 of 6.2 pF and 18 um bank units, put the band's bottom
  at 180.55 MHz (ff_cold, 95 nH) and the mid gain of code 0 at 5.42 MHz/V (ss_cold, 95 nH), so
  band_low and gain_mid_high missed. The gain grows as the cube of the carrier, and code 0 sat
  near 252 MHz. C1 and C2 of 7.5 pF add about 0.65 pF to every code, and the 18.5 um unit
  about 5 percent to the bank, which lowers the top codes most.
- The widest gap between neighbouring codes is 8.4 to 10.9 MHz over the corners and
  inductors: a code tunes over about 1.5 to 5 MHz and the bank steps by about 6 to 14 MHz. The band still lies inside the bank's reach, which is how the plan reads
  the coverage.
- The varactor's bias network was first set to 30 ns and vtune's largest source resistance to
  1 kOhm. Each tune step must settle to within the 10 ppm test of its window, and in scratch runs
  (at no commit) a step took about 100 ns to do so, against about 50 ns with 10 ns and 200 Ohm.
  The bench settled 100 ns a step, ten of the bias network's time constants, which covers
  the slower ss corners. The three bias paths then load the tank with about 26 kOhm in place of
  78 kOhm; the osc bench's least swing, 0.78 Vpp, stays well over the row's 0.4 Vpp.
- On the extracted core the bench settles 80 ns a step (eight time constants) and takes a window
  of 12 cycles. fringetank.analysis.tuning.control writes each code's PWL and stop time. The
  carrier does not follow the 10 ns network alone: from about 45 ns after a step it still drifts
  with a time constant of 15 to 40 ns. At six time constants five of the 21 runs of ff_cold, tt and
  ss_hot failed the 10 ppm test (up to 13.8 ppm at ss_hot), and at seven the carriers moved by
  up to 8.5 ppm against ten; at eight they moved by at most 5.2 ppm (scratch runs of the tuning
  bench on the extracted core, before the stacked decoupling). With 8-cycle windows, one window
  at ff_cold, 95 nH, code 0 still failed at seven and at eight time constants (10.2 ppm at 0.7 V
  in `bash .ci/run` at 017bb33, and 11.1 ppm at 0.8 V in `signoff sim signoff/vco.toml tuning`
  at 6f1ff06):
  there the carrier beats with the trapezoidal rule's image of the bond wires' GHz mode every
  third cycle by some 30 ppm, and halves of 4 cycles do not average it. Halves of 6 cycles do.


Start-up
--------

The startup bench (benches/startup.sch) finds the operating point, then ramps vdd, the tank's
supply, vref and the bank and trim inputs from 0 V to their levels over 1 us, at code 7 and
1.5 V of tune, with vtune and vbody behind 200 Ohm (the datasheet's largest source resistance)
and no kick. It runs 14 us. The post script (fringetank/analysis/startup.py) takes the tank's
envelope as the peak to peak of each 10 ns window, the final amplitude as the mean envelope of
the last 2 us, and t90 as the end of the first window whose envelope reaches 90 percent of it.
A final amplitude under 0.2 Vpp, or halves of the last 2 us more than 2 percent apart, prints
the run length instead.

- At commit bdc0d31 the worst t90 is 1.43 us, at ss_hot and 95 nH; ss_cold gives 1.32 us at
  every inductor (the README gives the table). The row allows 10 us.
- The supply ramp sets most of it: the envelope reads about 16 mV during the ramp, which is
  the ramp's own slope over a window, and the oscillation grows from about 1.1 us, so t90 falls
  0.32 to 0.43 us after the ramp ends.
- Step limit: one run at ss_cold and 100 nH read t90 1.32 us at 200 and 300 ps and 1.33 us at
  400 ps, and a final swing of 0.9013, 0.9005 and 0.8985 Vpp (scratch runs on the core of
  4e57d3d before the bench was committed: signoff sim of the bench with its step set to 200 and
  300 ps, and ngspice on the 300 ps run's deck with the step set to 400 ps). The bench runs at
  300 ps.
- Second readings: a scratch script (not committed) read each cycle's amplitude from crests
  and troughs placed on a parabola through three samples, on the six runs of bdc0d31. Its t90
  came 1 to 10 ns before the post script's, which reports the end of a 10 ns window, and its
  final amplitude 0.2 to 0.4 percent higher, from the crests that the samples miss. The final swing at
  ss_cold and 100 nH, 0.9005 Vpp, is within 0.2 percent of the osc bench's swing at the same
  point (code 7, 1.5 V: 0.9024 Vpp).

Mismatch spread
---------------

The spread bench (benches/spread.sch) runs code 7 at 1.5 V, code 0 at 0.3 V and code 3 at 0.8
and 1.0 V for each of 30 fixed-seed mismatch samples at tt, with the nominal inductor, and
measures them with the tuning bench's code (fringetank/analysis/spread.py). At commit bdc0d31
every sample meets every mismatch row; the README gives the least and greatest of each figure
with its sample. The carriers spread by 0.03 to 0.06 MHz, the mid-tune gain by 2.3 percent,
the swing by 6 percent and the supply by 2.8 percent.

Quarter-width case
------------------

tests/faults/quarter_width.patch cuts M1 from 20 fingers of W 5 um to 5. On a copy of the
project at bdc0d31 with the patch applied and `make cells` run (the netlist is written from
the committed schematic), `signoff sim signoff/vco.toml osc --corner ss_cold` and `startup
--corner ss_cold` gave, against the same runs of the full-width core:

.. list-table::
   :header-rows: 1

   * - ss_cold, code 7
     - 95 nH
     - 100 nH
     - 105 nH
   * - least swing, quarter width (Vpp)
     - 0.737
     - 0.761
     - 0.784
   * - least swing, full width (Vpp)
     - 0.801
     - 0.825
     - 0.848
   * - t90, quarter width (us)
     - 1.45
     - 1.44
     - 1.43
   * - t90, full width (us)
     - 1.32
     - 1.32
     - 1.32
   * - final swing of the startup run, quarter width (Vpp)
     - 0.809
     - 0.838
     - 0.864

The least swing of both widths is at code 7 and 0.3 V, and the supply moves by 0.1 percent
(0.2759 against 0.2762 mA), because the tail current sets it. The quarter-width core loses
8 percent of its swing and starts 0.11 to 0.13 us later, and both rows still pass (swing at least
0.4 Vpp, t90 at most 10 us). So the faults quarter_width_swing and quarter_width_startup
would not fail, and both stay listed misses (tests/misses.md), as the plan and the review's
finding 4 foresaw. M1 is not made weaker to catch them.

Layout
------

fringetank/core_layout.py draws vco_core from the library's primitives with the core's own
parameters, and fringetank/build.py writes it as a Magic Tcl script (build/tcl/vco_core.tcl,
generated) like every other cell. The schematic is still the generated one, so LVS compares two
views that were written apart. The floorplan follows the plan:

- The bank sits whole in the middle, pull-ups, gate dividers and their MIMs included, as its own
  generator draws it. Its top plates run up on metal4 into a tank bus 10 um tall, which carries
  the tank port's label at its middle, over the bank's vss metal4, where the vss port is
  labelled. The bank's drains stay inside the bank.
- Above the bus sit the three varactor sections, each with its coupling MIM on the bus and its
  fixed MIM beside it, the bias resistor under the channel's metal3 strap, the ladder at the
  left, and M1 in its deep n-well at the right behind the gate stopper (see below). The rails of
  vss, vdd, vtune and vbody run on metal2 above the sections.
- Above the rails, the decoupling of vtune and vbody: four positions of 30 um each, a
  cap_mim_m3_2 stacked over a cap_mim_m3_1 at every position, the net on metal4 between vss
  plates on metal3 and metal5. Stacking halves the area of the largest block.
- Under the bank, the bias side: the tail's switches under the bank's inputs, the three slices
  under them in one p-tap ring, the trim string and the mirror, and the cascode divider's two
  bodies at the bottom. The cascode sits at the right in its deep n-well, with its gate MIM
  under it. A metal3 trunk at each side carries vdd and source between the two halves.

Every deep n-well (M1, the cascode and the three sections) lies inside its own closed p-tap
ring on vss, and `make rings` runs the project's ring check on the core's GDS as on the
varactors (5 deep n-well pieces, enclosure margin 0.950 um). Every port is labelled on metal in
the top cell, and the bank's drains carry plain labels (xbank_d0 to xbank_d2) that name them for
the extraction.

Gate stopper
~~~~~~~~~~~~

The first extraction of the layout oscillated near 4 GHz at code 0 on Magic's c netlist:
the die's vdd, with some 460 fF of wire and well capacitance on it, resonates with the vdd and
vss bond wires, and M1 keeps it going. The trapezoidal rule at the benches' 100 ps step showed it
as point-to-point ringing that moved the zero crossings by about 1000 ppm between window halves,
and a run at 10 ps showed 0.6 V of 4 GHz on vdd (scratch runs at no commit). Without the wire
capacitance on vdd, or with a resistor in series with M1's gate, the core was quiet. In those
scratch runs a gate resistor of 50 Ohm left a decaying ring and 100 Ohm none. The core now
carries res_xhigh_po_5p73 of L 0.62 um (about 250 Ohm) from tank to M1's gate in both views.
With M1's gate capacitance near 0.15 pF, its loss at 200 MHz is that of about 80 kOhm across the
tank, against the tank's 3 kOhm.

Trim string
~~~~~~~~~~~

ngspice evaluates every res_xhigh_po body as an expression at each step, so the core's own trim
string draws each segment (the two fixed units at its top, the 4, 2 and 1 unit bits and the five
fixed units at its bottom) as one body, in both views: trim(joined=True). A joined body would
lose the kit's head resistance (188.2 / (weff + 1.41) Ohm at each end, 3.6 percent of a 2.5 um
unit), so its length adds that back (fringetank.primitives.trim.joined_length): 5.035, 10.1,
5.035, 2.5 and 12.63 um. tests/test_trim_joined.py holds a 10.1 um body to four 2.5 um units in
ngspice at tt, within 0.1 percent. The top fixed unit that sat between vdd and the string is the
upper half of the first body, and the string's end a is on vdd. The primitive's three sets, and
so the trim bench's rows, still draw every unit.

Extraction
----------

signoff/vco.toml signs off the core on the project's own extraction (`extracted =
"build/pex/vco_core.spice"`), which `make pex` writes: fringetank.extraction has Magic
extract the core's GDS flat in one session, once with capacitance (the c netlist) and once
with its resistance on every net as well (the rc netlist), and then reduces them.

- Parallel fingers of a kit device are one instance with m and mult equal, since the kit
  scales mismatch by mult.
- Each series chain of res_xhigh_po_0p35 units with no tap is one body of the summed length,
  as the schematic has it, and the unit on each bank drain stays a body of its own. The layout
  draws the cascode divider as two straight bodies, and the bank keeps its generator's units,
  which the extraction joins like the schematic. The bank's two mid-rail dividers stay two. Only that
  model is joined, because a joined body loses the head resistance of its inner ends, a large
  share of a short 1.41 um unit (the trim string's segments are single bodies in both views
  instead).
- The wire capacitance is kept. A capacitance on a chain's inner node goes to the chain's ends.
- The wire resistance of the tank, the bank's three drains and vss is reduced onto the
  terminals of each net's devices and its port by Kron reduction, and each subnode's
  capacitance goes to those terminals by its DC weights. On vss only the bank's switches keep
  nodes of their own, and every other terminal joins the port's node, so vss keeps the bank's
  return to the port as placed. A resistor that carries under 0.1 percent of the current
  between its own ends is dropped. The netlist holds 66 resistors in all.
- Device sizes come from the c netlist by device name and nodes from the rc one, because
  Magic 8.3's rc netlist leaves out the diffusion area that its c netlist lumps onto one
  device of each net. Taken from the rc netlist, the varactors lost their source junctions and
  code 0's carrier read 0.19 percent high against Magic's c netlist.

`make compare` holds the result to Magic's own extraction of the whole core, on the osc bench's
deck at tt and 100 nH, codes 0 and 7 at 0.3 V of tune. The table gives its figures in
`bash .ci/run` at commit 017bb33. The references are Magic's c netlist with
every finger and unit apart, and Magic's rc netlist with the full resistance of the kept nets,
in which the mesh nodes whose time constant is under 1 ps are eliminated by a star-mesh
transform (exact at DC, an error of the order of 2 pi f tau, 0.1 percent at 200 MHz) so that it
runs in minutes. All three runs use Gear integration, because the trapezoidal rule at the
benches' 100 ps step rings at the bond wires' GHz modes on a netlist with no wire resistance.

.. list-table::
   :header-rows: 1

   * - tt, 100 nH, 0.3 V
     - project's netlist
     - Magic c
     - Magic rc
     - limit
   * - code 0 carrier (MHz)
     - 216.078
     - 216.060 (+0.008 %)
     -
     - 0.1 % of Magic c
   * - code 7 carrier (MHz)
     - 159.218
     - 159.186 (+0.020 %)
     -
     - 0.1 % of Magic c
   * - code 0 swing (Vpp)
     - 1.1466
     -
     - 1.1532 (-0.57 %)
     - 2 % of Magic rc
   * - code 7 swing (Vpp)
     - 1.2091
     -
     - 1.2048 (+0.35 %)
     - 2 % of Magic rc
   * - wire capacitance on the drains of bits 0, 1, 2 (fF)
     - 71.39, 137.91, 270.23
     - 71.39, 137.91, 270.23
     -
     - 3 fF of Magic c

One osc deck (tt, 100 nH, four runs of 0.35 us at a 100 ps step limit) took, with
`taskset -c 0,1 signoff sim signoff/vco.toml osc --corner tt --at l_tol=0.0` and the same on the
schematic (`--schematic`) and on Magic's c netlist (a scratch copy of the configuration whose
extracted netlist was build/pex/vco_core.reference_c.spice):

.. list-table::
   :header-rows: 1

   * - netlist
     - MOS and resistor bodies
     - wire resistors
     - wall time (s)
     - s per simulated us
   * - schematic
     - 32 and 29
     - 0
     - 15.5
     - 11.1
   * - project's extraction
     - 32 and 29
     - 66
     - 19.2
     - 13.7
   * - Magic's c extraction
     - 344 and 89
     - 0
     - 75.6
     - 54.0

The project's netlist runs at 1.24 times the schematic's rate. The 66 wire resistors and the
wire capacitance make the difference; the devices are the same.
