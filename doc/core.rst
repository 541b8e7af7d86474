VCO core
========

The core is a common-drain NMOS Colpitts on a 1.8 V supply, as the plan describes it. It is
not drawn yet. The rules below come from the second review of the plan (see
doc/design_review.rst) and bind the core's schematic and layout when they are built.

Varactor bias
-------------

- The ladder that biases the varactor sections is fed from a fixed level of at most 1.6 V and
  not from VDD, so that its taps, and with them the sections' switch points, hold still over
  the supply corners.
- The section study takes each corner's real taps, temperature and swing, and keeps the top
  section's gate to channel voltage under 1.95 V as a bound.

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
  reference of 20.6 to 39.4 uA at the default trim code over the seven corners in simulation,
  and 1 to 8 of it at the mirror's output (see the README for the run).
- ngspice holds the res_xhigh_po string flat over temperature (tests/misses.md), while the
  kit's coefficients make it about 12 % higher at -20 C and 14 % lower at 85 C than at 27 C.
  The core's current budget therefore takes the reference as about 18.5 uA at ss_cold and
  about 46 uA at ff_hot, and the start-up margin at ss_cold and the supply row at ff_hot are
  checked against those hand figures as well as the simulated ones.
