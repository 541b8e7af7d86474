# Listed misses

Test cases that fail and are kept, and known gaps that have no case yet. None of these fail CI.

## Failing cases

None at present.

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
- its "lies on N nets" branch, for which no input has been found that reaches it.

The cv bench (benches/cv.sch) has these gaps:

- only the gate view of its table is compared with a hand figure; the channel view (cchannel)
  and ratio_channel have no second calculation yet;
- the junctions of the isolated p-well and the deep n-well are not in the schematic or Magic's
  extracted netlist. The body and vdd are at AC ground in this bench, so neither curve would
  see them here.
