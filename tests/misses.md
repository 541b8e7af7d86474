# Listed misses

Test cases that fail and are kept, and known gaps that have no case yet. None of these fail CI.

## Failing cases

- tests/test_trim_bench.py::test_unit_follows_the_kit_temperature_coefficient (strict xfail).
  ngspice applies no tc1 or tc2 to a resistor whose r is an equation (google/skywater-pdk issue
  169, "ngspice does not apply tc1, tc2 to resistors with equation for r"), and the body of
  sky130_fd_pr__res_xhigh_po is one. One unit reads 0.997 of its 27 C value at 85 C, where the
  kit's coefficients give 0.868. Every temperature corner of the trim bench therefore misses the
  string's drift. The trim ratio and step error are ratios of units and hardly move, but the
  reference current does: from the coefficients alone, the string is about 12 % higher at -20 C
  and 14 % lower at 85 C than the simulation has it. signoff supplies the models, so the benches
  cannot correct it.

- tests/test_prediction.py::test_main_equal_gains_up_to_rounding (strict xfail). With a C-V
  table flat along the channel, the large-signal and small-signal gains of the middle pair are
  equal in exact arithmetic, but the cos^2 average rounds one ulp below the table value, so the
  large-signal gain lands about 2e-13 above the small-signal one and fm.snr_overestimate_db
  refuses the pair as exchanged. The post script then fails instead of printing 0 dB. The real
  bench's middle pair has a small-signal gain about 20 percent above the large-signal one.
- tests/test_startup.py::test_step_before_sine (strict xfail). The start-up envelope is the
  raw peak to peak of each 10 ns window, so a DC step on the tank within one window reads as
  swing: a 1.8 V step at 0.5 us before a 0.8 Vpp sine sets t90 at 0.51 us. The bench's supplies
  ramp over 1 us, which gives about 16 mV a window on the tank, far under 90 percent of any
  final swing, so the real runs are not touched; a faster edge would be.
- The faults quarter_width_swing and quarter_width_startup (tests/faults/quarter_width.patch,
  not yet [[fault]] entries, which wait for the core's layout): run on the schematic at ss_cold
  and code 7 at commit bdc0d31, the quarter-width M1 still swings 0.737, 0.761 and 0.784 Vpp
  (95, 100 and 105 nH; the swing row asks at least 0.4) and starts in 1.45, 1.44 and 1.43 us
  (the startup row allows 10). Neither row would fail, so neither fault would be caught.
  doc/core.rst gives the full-width figures beside them.
- tests/test_extraction.py::test_capbank_c_reduction_within_one_percent_of_magic_capacitance
  (strict xfail). The project's reduction of capbank_medium writes 738.12 fF of Magic's
  747.02 fF (1.19 percent short of the 1 percent asked). The missing 8.90 fF has both ends on
  one node once the chains are joined (5.7 fF of the gate dividers' inner capacitance to vss,
  whose chains end on vss, and 3.2 fF of inner couplings to the chain's own ends), so it has no
  electrical effect; written plus shorted equals Magic's total, which a passing test holds.
- tests/faults/quarter_width.patch cuts m1_fingers to 5, and the core's layout draws M1 as an
  isolated row that needs an even finger count, so the patch no longer builds the layout. It
  is not applied by any test yet; the quarter-width [[fault]] entries (issue 26) need a patch
  that cuts M1's width in the core's parameters for both views.
- tests/cases/nwell_ring_side.patch, run once and not in the suite. It removes the right-hand
  side of the n-well ring over the deep n-well's edge in varactor_medium, which joins the
  isolated p-well to the substrate. On a clone of 916576b with the patch applied,
  `python3 -m fringetank.build` and `signoff run signoff/primitives.toml --only lvs,drc` gave
  LVS 27 of 30 items passed with varactor_medium among the passes (the three failures are the
  guard rings' tool row), so LVS misses it. DRC caught it: KLayout's nwell.6 (enclosure of the
  n-well hole by the deep n-well) at (20.587, 2.46) and Magic's nwell.5a and nwell.7 at
  (20.072, 2.46) and (21.207, 2.46). No check of the project's own judges it (see the
  guard-ring check's gaps below).

## Gaps without a case

The ring-net check (fringetank/checks/ring_net.py) does not judge these:

- the implant (psdm, nsdm) over the tap, and the n-well around an n-tap ring;
- the pin box on 68/16, and labels on layers other than metal1;
- a gap in li or metal1 alone where the ring still forms one net through the tap;
- shapes on poly, metal2 and above;
- hierarchy, because the named cell is flattened, and the choice of the wrong cell in a file.

The guard-ring check (fringetank/checks/guard_ring.py) does not judge these:

- the spacing from the deep n-well to the ring, because a ring that touches it passes with a
  margin of 0 (DRC judges the spacing);
- more than one failing deep n-well piece, because the line names only the first;
- the exact size of a gap, because the box it reports can also take in notches of the tap
  elsewhere that the closing fills;
- labels on metal2 and above, and hierarchy, because the named cell is flattened;
- n-implant over a ring that p-implant covers in full;
- its "lies on N nets" branch, for which no input has been found that reaches it;
- an opened or moved n-well ring at the deep n-well's edge, which joins the isolated p-well to
  the substrate, because the check reads only the outer p-tap ring; DRC and LVS are left to
  catch it (the n-well case above, which LVS misses and DRC catches);
- a cut in the body p-tap ring or in the vdd n-tap ring, for the same reason.

Issue 18 reports a random draw of layout faults on the varactors (30 over every layer, then 20
on the vss ring alone) that found no fault of the vss ring that the check misses, and the last
two gaps above come from it. That draw was not rerun for this list.

The cv bench (benches/cv.sch) has these gaps:

- only the gate view of its table is compared with a hand figure; the channel view (cchannel)
  and ratio_channel have no second calculation yet;
- the junctions of the isolated p-well and the deep n-well are not in the schematic or Magic's
  extracted netlist. The body and vdd are at AC ground in this bench, so neither curve would
  see them here.

The step code (fringetank/analysis/steps.py) does not judge these:

- a blank line inside a table, which it skips;
- a figure that falls with code (a frequency, or the reference current), which it refuses as a
  whole, so a bench that measures one must hand it over rising.

The zero-crossing code (fringetank/analysis/zerocross.py) does not judge these:

- noise near the crossing level, because it has no hysteresis; extra crossings then show as a
  settle failure rather than a wrong figure;
- its guards against a cycle mean or a window mean that is not finite, for which no input has
  been found that passes the plain-mean check and still reaches them;
- a baseline that bends within the window, such as a step, because the local mean is one
  straight line fitted to the window's cycle means; a crest-to-crest cycle cancels a steady
  growth or decay of the amplitude to first order only;
- test_zerocross.py::test_pulse_under_the_local_mean_not_counted (strict xfail): a pulse that
  crosses no level still tilts the fitted mean. A pulse to 0.66 V for 6 percent of cycle 20 of
  a 40-cycle window on a falling mean raises that cycle's mean by 30 mV and reads the carrier
  7.7 ppm high with the halves 0.001 ppm apart, so the settling test does not see it. The fixed
  level that came before refused the same trace as undecided.

The section study (fringetank/analysis/sections.py) and the prediction post script
(fringetank/analysis/prediction.py) have these gaps:

- a Design whose tuples have the wrong length is refused where it is used and not where it is
  made, and score() counts any design that cannot be evaluated as infeasible, so the search
  skips it without a message;
- step_point() places each inversion edge on the cvmap bench's 50 mV grid, so the step points
  of doc/varactor_sections.rst are good to about 25 mV;
- a section of n fingers is the 12-finger table times n/12, so the end dummies and ring
  junctions of a larger cell are not in its table;
- the post script does not read the point column of lc_points.txt;
- lc_varactor's negative conductance is an ideal limiting source (bench only), whose
  harmonics differ from a Colpitts core's, so its transient carriers carry a common offset
  that the gains mostly cancel.

The core's osc bench and its post script (benches/osc.sch, fringetank/analysis/osc.py) leave
these out:

- the benches run the project's extraction of the core, whose vss keeps wire resistance only
  between the bank's switches and the vss port: every other device's vss terminal sits on the
  port's node, so the return of the varactors' decoupling and of the bias side carries no
  resistance. The comparison holds the result to Magic's rc extraction at tt, codes 0 and 7 at
  0.3 V of tune only;
- stress and forward bias are judged on MOS devices only: the MIMs and res_xhigh_po units,
  and the deep n-well junctions that only a layout has, are not;
- the saved window is trusted to be the window: the script takes the whole raw file;
- .include files outside the run folder are not read (the carrier parameter is one, and holds
  no device);
- the stress and forward rows read codes 0 and 7 only; the tuning bench runs codes 1 to 6 but
  saves only the tank, the tune source and the supplies, so no stress is read there.

The tuning bench and its post script (benches/tuning.sch, fringetank/analysis/tuning.py) and the
agreement checks (fringetank/analysis/agree.py) have these gaps:

- the tune steps, hold times and step limits are written into the deck from the carrier table
  of the time (tests/test_tuning_deck.py holds them to the table with a 2 percent spread); a
  carrier that moves further than that needs the deck's schedule written again;
- the step limit of 100 ps gives 42 to 68 points a carrier cycle, and the trapezoidal rule then
  reads a carrier low by (2 pi f h)^2 / 12, 0.19 percent at 240 MHz and 0.08 percent at
  160 MHz. The band rows take it as it is: band_low reads that much optimistic and band_high
  that much pessimistic;
- the settle test is the only guard on each window. The worst window in the run of f1eb005
  recorded in the README held its halves 8.84 ppm apart (ff_cold, 105 nH, code 1 at 0.8 V),
  where the carrier wobbles by about 10 ppm from cycle to cycle: at ff the swing's harmonics
  meet the bond wires' 7.5 GHz mode, which the trapezoidal rule shifts near 3.7 GHz at 100 ps.
  At 60 ps the wobble was gone (scratch run, at no commit). On the extracted core the same
  beat failed one 8-cycle window at ff_cold and 95 nH (11.1 ppm at 6f1ff06); the bench now
  takes 12-cycle windows, and the worst halves of the run of 25c94c4 sat 7.37 ppm apart. A
  noisier corner fails as unsettled, never passes;
- the second simulation (the carrier bench) runs one point, code 3 at 0.9 V at tt and 100 nH,
  and the osc agreement compares codes 0 and 7 at the tune ends; the other points rest on the
  same code and deck;
- a figure that is zero in both benches agrees with itself, so a core that is dead in both
  passes the agreement check (the rows fail it instead);
- realised Q is read at every point of every code, against one table entry a code, the mean
  of its two tune ends.

The core's schematic (fringetank/core.py, fringetank/cell.py) joins each chain of
res_xhigh_po_0p35 units of L 35 um (the bank's pull-ups and the lower legs of its gate
dividers, and the cascode divider) into one device of the summed length, and keeps apart the
unit on each bank drain. The joined device has one pair of heads where the chain has one a
unit (0.09 percent of the chain's resistance) and half the chain's substrate capacitance at
each end. signoff's LVS merges series resistors before it compares them, and matches the
layout, which draws the bank's units and the cascode divider as two straight bodies.

The core's layout and the project's extraction (fringetank/core_layout.py,
fringetank/extraction.py, fringetank/analysis/compare.py) have these gaps:

- no check looks for an oscillation away from the carrier: the 4 GHz supply mode that the
  gate stopper ends (doc/core.rst) showed only as unsettled windows, and a mode that left the
  zero crossings alone would pass;
- the comparison's transients use Gear integration and the benches the trapezoidal rule; on
  Magic's c netlist, which has no wire resistance, the trapezoidal rule rings at the bond wires'
  GHz modes at a 100 ps step and moved code 0's carrier by about 0.2 percent (scratch run);
- the rc reference is Magic's rc netlist on the kept nets with every mesh node whose time
  constant is under 1 ps eliminated by a star-mesh transform (16,502 removed and 6415 left);
  the full mesh took over 14 minutes for one run and was not run to the end;
- Magic 8.3's rc netlist leaves out the diffusion area that its c netlist lumps onto one device
  of each net, so device sizes come from the c netlist by device name; a layout whose two
  netlists name devices differently is refused, not matched;
- the joined trim bodies take their length from the kit's head resistance at nominal; the
  head and the body scale alike with the corner's var_mult, so the ratio holds at every corner,
  but the kit's mismatch of a head (rend_mm) is drawn once a body where the units drew it once
  a unit.

The startup and spread benches (benches/startup.sch, benches/spread.sch) and their post
scripts have these gaps:

- t90 is the end of a 10 ns envelope window, so it reads up to 10 ns late, and the envelope's
  sampled crests read the final swing 0.2 to 0.4 percent low at the 300 ps step limit
  (doc/core.rst);
- the startup run ramps every supply and bank input together from 0 V; a supply that comes up
  before or after the others, or a ramp other than 1 us, is not run;
- the spread bench runs only the nominal inductor, because the mismatch rows name no inductor
  tolerance, and the board parts (inductor, C1, C2, bond wires) carry no mismatch;
- swing_mc reads the least swing of the spread's four points; the osc bench's least swing, at
  code 7 and 0.3 V, is not one of them, so the mismatch row does not see the lowest swing of the
  band;
- the spread deck's hold times are written from the carrier table of the time, like the
  tuning deck's (tests/test_core_decks.py holds them to it with a 2 percent spread).

The mirror and trim benches have these gaps:

- mismatch is sampled at tt only (30 fixed-seed samples, the mirror_error_mc and trim_dnl_mc
  rows); the other six corners give systematic figures only;
- the mirror bench feeds 30 uA at every corner, while the string gives 19.9 to 37.3 uA at the
  default code in simulation;
- the trim bench's reference current carries the missing temperature drift named above.

The bank and its bench (fringetank/primitives/capbank.py, benches/bank.sch) leave these out:

- mismatch: the bench runs the seven corners with no mismatch samples, so the spread of the
  units (and so of the step error) is not simulated here;
- the stress transient runs at code 0 with 1 Vpp on top only; the core's real swing, up to
  about 1.8 Vpp at code 0, is judged by the osc bench on the whole core;
- temperature of the resistors: ngspice holds res_xhigh_po flat over temperature (the failing
  case above), so the pull-ups, the divider currents and the gate dividers' time constants do
  not move with temperature in the bench. The mid-rail and gate levels are ratios of units and
  hold; an off bit's Q, which the pull-up sets, is read at 27 C values at every corner;
- where vss and top are joined: the Q figure holds for a core that joins vss at the bank's
  metal4 label and top on its metal4 bar; joined elsewhere, the wire resistance differs
  (doc/core.rst lists the trial figures);
- tests/test_capbank.py::test_every_switch_diffusion_near_a_p_tap takes the larger of the two
  axis gaps, which is under the true distance on a diagonal; DRC's LU.2 judges the distance.
