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
