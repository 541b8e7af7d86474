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
