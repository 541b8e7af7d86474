# fringetank

fringetank is a Python library of sky130A layout primitives for resonator oscillators, and the
start of a 1.8 V Colpitts VCO core for FM biotelemetry at 174 to 216 MHz built only from them.
Each primitive is a function of its parameters that returns a cell: shapes on named Magic
layers, labelled ports, and the devices and nets of its schematic. The library writes a Magic
Tcl script that draws the cell and an xschem symbol and schematic of the same circuit. Magic
writes the layout, xschem writes the LVS netlist, and `signoff` judges both.

## Set-up

On a machine with the tools below, two commands do all the work:

    make        # build every view and bench deck, and run the sign-off
    make test   # ring checks, unit tests, both sign-offs whole, then the realised-Q check

The first `make` creates a virtual environment in .venv with `python3 -m venv` and installs
the package there with its test extra (`pip install -e ".[test]"`). Every recipe then runs
the interpreter of .venv, so a distribution's externally managed python3 works as well as a
pyenv one. Another interpreter is picked with BOOTSTRAP, for example
`rm -rf .venv && make BOOTSTRAP=/usr/bin/python3.13`. At commit b556eaf, `bash .ci/run` on a
fresh clone with a PATH whose python3 is Debian's /usr/bin/python3 (3.13, externally managed)
ran green in 6 min 42 s with `taskset -c 0,1`, and .venv held Python 3.13.5.

`bash .ci/run` installs any missing system tool from Debian's packages (python3-venv
included) and calls `make test`. It prints signoff/pending last.

## Tools the project needs

| tool | use |
|---|---|
| Magic 8.3 | runs the generated Tcl and writes .mag and GDS |
| xschem 3.4 | netlists the generated schematics for LVS and the benches |
| ngspice 45 | operating-point probes of finger sizes, and the benches |
| KLayout Python module | reads the GDS in the project's own ring checks |
| sky130A under `$PDK_ROOT` | design rules, device models and xschem symbols |
| `signoff` | the project's sign-off of DRC, LVS, extraction and the specification |

Only a run of `signoff` whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means
that everything that failed is on signoff/pending.

## Cells

| cell | contents | ports |
|---|---|---|
| guardring_small | p-tap ring, 5 x 5 um opening, 0.41 um wide | tie |
| guardring_medium | n-tap ring in an n-well ring, 12 x 8 um opening | tie |
| guardring_large | p-tap ring, 30 x 20 um opening, 0.83 um wide | tie |
| varactor_small | 4 nfet_01v8 fingers, W 5 um, L 1 um | gate, channel, body, vdd, vss |
| varactor_medium | 12 fingers, W 5 um, L 1 um | gate, channel, body, vdd, vss |
| varactor_large | 24 fingers, W 5 um, L 1 um | gate, channel, body, vdd, vss |
| mirror_small | nfet_01v8, 1 to 4, fingers of W 6 um, L 5 um | in, out, vss |
| mirror_medium | 1 to 8, fingers of W 6 um, L 5 um | in, out, vss |
| mirror_large | 1 to 10, fingers of W 6 um, L 5 um | in, out, vss |
| trim_small | 13 res_xhigh_po_1p41 units of L 1.5 um, pfet_01v8 switches of 4 fingers, W 5 um, L 0.15 um | a, b, trim[0], trim[1], trim[2], vdd |
| trim_medium | 13 units of L 2.5 um, switches of 8 fingers | a, b, trim[0], trim[1], trim[2], vdd |
| trim_large | 13 units of L 4 um, switches of 8 fingers | a, b, trim[0], trim[1], trim[2], vdd |
| capbank_small | 3 bits of 1, 2 and 4 cap_mim_m3_1 units of 13 x 13 um, nfet_01v8 switches of 14 fingers (W 5 um, L 0.15 um) a unit, res_xhigh_po_0p35 pull-ups, mid-rail and gate dividers | top, bank[0], bank[1], bank[2], vdd, vss |
| capbank_medium | units of 18 x 18 um (about 0.66 pF, 4.6 pF in all), switches of 24 fingers a unit | top, bank[0], bank[1], bank[2], vdd, vss |
| capbank_large | units of 24 x 24 um, switches of 42 fingers a unit | top, bank[0], bank[1], bank[2], vdd, vss |

A varactor's fingers share one diffusion with a shorted dummy at each end. Source and drain
are channel. The isolated p-well inside the deep n-well is body, through a p-tap ring, the deep
n-well is vdd, through an n-tap ring on the n-well ring, and a p-tap guard ring on vss encloses
the whole cell.

A mirror unit is a pair of fingers on one drain column, between two source columns. The
reference has one unit in each of the two rows and the output has ratio units, placed so that
both centroids fall at the middle of the array (for an odd ratio the extra unit goes left in the
first row and right in the second). Each row has a shorted dummy at both ends. The reference
drains rise into the metal1 gate bar, the output drains rise through via1 to a metal2 bar above
it, and the sources drop to a metal1 bar below the row. The two gate bars meet on a metal2 strap
at the left, the two output bars on one at the right, and the source bars run out to the p-tap
guard ring, which is vss.

The mirror's fingers are 6 um wide and 5 um long in all three sets. The error comes from the
unit and not from the ratio, because every finger carries the same current: at L 2 um the
diode sits near 0.71 V, so the output's channel-length modulation and drain-induced barrier
lowering give an error nearly linear in the output voltage over the 0.3 to 1.2 V sweep, and at
0.3 V the output device nears the edge of saturation. A longer finger lowers both. The
schematic at tt gave 2.23 % for W 6, L 5 um at ratios of 4, 8 and 10 alike, against 4.50 % for
W 5, L 1 um and 2.78 % for W 6, L 3 um. We tried four sizes of mirror_medium on the extracted
cell, each with `signoff sim signoff/primitives.toml mirror --samples 30` on a copy of 1c35f0b
with only the size changed:

| W, L (um) | tt, 30 samples (%) | sigma (%) | seven corners (%) | area (um2) |
|---|---|---|---|---|
| 5, 2 (before) | 3.45 to 4.97 | 0.40 | 3.29 to 4.00 | 736.4 |
| 5, 4 | 1.99 to 3.38 | 0.39 | 2.46 to 2.95 | 1330.4 |
| 8, 4 | 2.09 to 2.94 | 0.22 | 2.31 to 2.52 | 1868.0 |
| 6, 5 (chosen) | 1.74 to 2.77 | 0.26 | 2.13 to 2.66 | 1846.6 |
| 10, 6 | 1.59 to 2.22 | 0.16 | 1.82 to 1.93 | 3220.3 |

W 6, L 5 um keeps the worst sample near 2.8 %, well under the 4 % we aimed for, at the area of
the 8 by 4 um set. The 10 by 6 um set gains half a percent for 1.7 times the area. The longer
finger raises the diode voltage to about 0.76 V at tt, which lowers the trim string's reference
current by about 4 percent. Every finger size is probed before use (see Finger sizes).

A trim string runs from a through one fixed unit, the 4, 2 and 1 unit bits and five fixed units
to b. All units have the same size, so the bits are binary to the unit's own matching. Each bit
has a pfet_01v8 bypass across it, and a low trim input turns it on. A set bit therefore puts
its segment into the string. The fixed unit at a keeps every switch terminal off the supply.
The units and switches share one n-well with an n-tap ring on vdd, which is also the resistors'
body terminal. Note that Magic extracts no resistor over an n-well that has no tap.

A bank bit is its units from top to the drain of its switch, whose source and body are vss.
The MIMs' top plates are joined on metal4 (top) and each bit's bottom plates share one metal3
plate that drops through via2 onto its switch's drain bar. An off drain is held at a mid-rail
node through a pull-up of 20, 10 or 6 res_xhigh_po_0p35 units of L 35 um, and two dividers of
two units from vdd to vss make that node. Each bank input reaches its switch gate through one
unit, with eleven units from the gate to vss. The mid-rail node and each gate have a unit MIM
to vss. The resistors lie on the substrate (body vss). The switches' sources drop into a bus of
metal1 to metal3 under the switch rows, joined by via3 to the metal4 plane over the decaps,
which carries the vss label, so that the bank's current returns through wide metal. A p-tap
strip in that bus keeps every n-diffusion within 15 um of a tap, and a p-tap guard ring on vss
encloses the cell. The banks are extracted with wire resistance (parasitics = "rc"), because
the Q of the bank depends on it (doc/core.rst).
No MOS device has a terminal on vdd. doc/core.rst gives the bank's currents and time constants.

Design rules are in fringetank/tech/sky130.py with the kit's rule names, and tests/test_rules.py
holds each value to the Magic tech file and the KLayout deck. Every generator refuses a
parameter that breaks a rule, with the rule's name, before any file is written.

The committed xschem views in cells/ are generated (`make cells`), and the [[rebuilt]] entries
of signoff/primitives.toml hold them equal to a fresh build.

## Core

fringetank/core.py builds vco_core, the Colpitts core, from the library's primitives with its
own parameters: M1 (20 nfet_01v8 fingers of W 5 um, L 0.15 um) from vdd to source with its
gate on tank, a cascode to a 1 to 8 mirror tail with slices of 1, 1 and 2 mirror units that
bank[0] to bank[2] switch in, the trim string below one fixed unit as the reference, the coarse
bank on tank, and the three varactor sections of doc/varactor_sections.rst with their ladder and
decoupling. Its schematic and symbol (cells/vco_core.sch and .sym) are generated and committed,
and signoff/vco.toml holds them equal to a fresh build. fringetank/core_layout.py draws its
layout from the same primitives and parameters, and `make pex` extracts it into the netlist that
signoff/vco.toml signs off (doc/core.rst, Layout and Extraction). doc/core.rst lists the
parameters. The varactor sections (ladder taps, fingers, MIM sides and bias lengths)
are the core's own parameters; the section study's result (fringetank/analysis/sections.py,
CHOSEN) is held equal to them in tests/test_core.py. Imports run one way: the analysis
modules, the carrier table's writer among them (fringetank/analysis/carriers.py), read the
core, and the core, the cells and the primitives read no analysis module.

The schematic draws each chain of res_xhigh_po_0p35 units of L 35 um (the cascode divider, the
bank's pull-ups and the lower legs of its gate dividers) as one device of the summed length,
and keeps the unit next to each bank drain apart. ngspice evaluates every res_xhigh_po body as
a nonlinear expression at each step, and these took about 95 percent of a run's time. In
scratch copies of the osc deck built at 79ca421 (tt, code 7, 0.3 us), the run took 11.1 s as
built and 0.94 s with the same nodes but every body a constant resistance, and, run back to
back, 15.0 s as built against 5.9 s with the chains joined. The core then held 37 resistors in
place of 117, and it holds 29 now that its trim string draws each segment as one body and M1
has its gate stopper (doc/core.rst). signoff's LVS merges series resistors before it compares
them, so the layout, which draws the bank's units, matches the joined devices.

The core's benches share benches/board/board.sch, the board: a bond wire of 1.5 nH and 0.2 Ohm
with 0.3 pF of pad on each of tank, source, vdd, vss, vtune, vbody and vref, C1 and C2 (7.5 pF
each in every bench), the inductor of 100 nH times 1 + l_tol, vtune and vbody driven through
r_source (200 Ohm, the largest source resistance the datasheet allows), vref at 0.8 V and the
bank and trim inputs. The inductor's series resistor sits in each bench, set for a Q of 32 at
the carrier that benches/carriers.csv gives for the corner, inductor and code. That table is
generated by `make carriers` (python3 -m fringetank.analysis.carriers) from the tuning bench's last
sign-off run (the mean of each code's two tune ends), and benches/carriers.spice is the deck
parameter made from it.

## Benches

Benches are xschem schematics in benches/ with an ngspice control block. `make views` netlists
each one into build/benches/NAME.spice against the committed cell symbols, and signoff runs the
deck on Magic's extracted netlist at the seven corners of signoff/primitives.limits.toml.

| bench | cell | analysis | prints | table |
|---|---|---|---|---|
| cv | varactor_medium | AC at 200 MHz, gate swept from -0.5 to 1.8 V with channel and body at 0 V and the deep n-well on vdd | ratio, c_max_ff, c_min_ff, c_inversion_ff, ratio_channel | cv_table.txt |
| mirror | mirror_medium | DC, 30 uA into in, out swept from 0.3 to 1.2 V | error_pct, error_low_pct, error_high_pct, vgs, out_ua | none |
| bank | capbank_medium | an operating point and AC at 200 MHz from top at each of the eight codes; a transient of 12 cycles at code 0 with 0.5 V of 200 MHz on top | q_min, c_unit_ff, lsb_ff, mid_sag_mv, vgd_max_v, vbd_max_v, forward_max_v, gate_ripple_mv; dnl_lsb from the post script | bank_table.txt |
| trim | trim_medium into mirror_medium | DC operating point at each of the eight codes, a on VDD, b into the mirror's diode, the mirror's output at 0.6 V | iref_ua, iout_ua, r_default_kohm; dnl_lsb and ratio from the post script | trim_table.txt |
| cvmap | varactor_medium | AC at 200 MHz at each tune voltage from 0.3 to 1.5 V in 0.1 V steps, the swinging node from -0.5 to 2.0 V in 50 mV steps, body at 0 V: from the channel with the gate on vtune, and from the gate with the channel on vtune | cchannel_max_ff, cchannel_min_ff, cgate_max_ff, cgate_min_ff | cvmap_table.txt |
| lc_varactor | varactor_medium as one core section | transients at 0.5, 0.6, 0.9, 1.0, 1.3 and 1.4 V of tune in a 200 MHz LC tank, with AC runs of a copy of the varactor and of the tank | from the post script: gain_tran, gain_large and gain_small at 0.5, 0.9 and 1.3 V (MHz/V), error_*_pct, error_max_pct, snr_overestimate_db, swing_tank_min_v, swing_channel_max_v | lc_cv.txt, lc_points.txt, lc_tran_*.txt |
| osc | vco_core on the board | bank codes 0 and 7, each at 0.3 and 1.5 V of tune: a transient of 0.35 us from the operating point with a 1 ns kick into the tank (1 mA at code 0, 3 mA at code 7), saving the last 50 ns | from the post script: swing_min_vpp, supply_max_ma, stress_max_v, forward_max_v, and each run's carrier and realised Q | osc_c*_t*.raw |
| tuning | vco_core on the board | one transient a bank code, from the operating point with a 1 ns kick of 1 mA at code 0 to 3 mA at code 7, the tune source stepped through 0.3, 0.5, 0.7, 0.8, 0.9, 1.0, 1.1, 1.3 and 1.5 V | from the post script: f_low_mhz, f_high_mhz, gain_mid_min_mhz_v, gain_mid_max_mhz_v, gain_ratio, overlap_min_mhz, and at every point the carrier, swing, supply and realised Q | tuning_c*.raw |
| carrier | vco_core on the board | a plain transient of 0.8 us at code 3 and 0.9 V of tune | carrier_mhz, from ngspice's measure over 40 falling crossings | none |
| startup | vco_core on the board | an operating point, then a transient of 14 us from 0 V in which every board supply and bank input ramps to its level over 1 us, code 7 at 1.5 V of tune, no kick | from the post script: t90_us and final_vpp | startup.raw |
| spread | vco_core on the board, nominal inductor | three transients a mismatch sample from the operating point with the tuning bench's kicks: code 7 at 1.5 V, code 0 at 0.3 V, code 3 at 0.8 V stepped to 1.0 V | from the post script: f_low_mhz, f_high_mhz, gain_mid_mhz_v, f_mid_mhz, swing_vpp, supply_ma | spread_c*.raw |

cv.ratio is the largest over the smallest capacitance seen from the gate, with channel and body
at AC ground. The table holds that curve (cgate, in F) and the capacitance seen from the
channel with the gate and body at AC ground (cchannel), against the gate to channel voltage
(vgc). The channel view is the one the core's tank sees, and the section study reads it. Each
corner's table is left in build/signoff/primitives/spec/cv/CORNER/.

tests/test_cv_bench.py runs the same deck on the schematic netlist at tt and 27 C and holds the
capacitance at 1.8 V to a hand calculation within 15 percent. With the kit's toxe of 4.148 nm,
Cox is 8.33 fF/um2, so 12 fingers of 5 by 1 um give 499.5 fF, and the overlap of 0.245 fF/um on
each side adds 29.4 fF, for 528.9 fF in all. The schematic gives 490.3 fF and the extracted
cell 502.9 fF at tt. Both lie under the hand figure, which takes the drawn length and the full
oxide capacitance. The model's capacitance length is 20 nm shorter (dlc of 9.9 nm at each end),
and its capmod 2 places the inversion charge below the surface, which lowers the oxide
capacitance it sees.

mirror.error_pct is the largest deviation of the output current from eight times the input over
the sweep. The error is negative at 0.3 V, where the output device nears the edge of
saturation, and positive at 1.2 V from channel-length modulation. The signoff row
mirror_error_mc takes the same figure over 30 fixed-seed mismatch samples at tt, and
trim_dnl_mc does the same for the trim bench's dnl_lsb.

Every figure that feeds a row is printed with `print` under `set numdgt=17`, and the post
script prints the shortest text that reads back as the same float, so a value just past a
limit (0.5000004 against 0.5) never prints onto it. ngspice's `echo $&x` gives six digits
whatever numdgt says, so no bench uses it for a figure, and tests/test_bench_digits.py holds
every bench to that.

The trim bench biases the string as the core does, so that the pfet switches see their real
source voltages. The resistance at each code is (VDD - v(d))/i, where v(d) is the diode voltage,
and trim_table.txt gives it (r_ohm) with the reference current (iref) and the mirrored current
(iout). The post script `python3 -m fringetank.analysis.steps trim_table.txt r_ohm --ratio
--codes 8` reads that table and prints dnl_lsb, the largest step error against the endpoint
LSB, and ratio, the largest over the smallest resistance. It refuses a table with a missing,
repeated or extra code, a field that is not a plain number, or a full scale that does not rise,
and prints no figure then. The benches run at the default trim code, 4.

The bank bench drives top with 1 V of AC, with vdd and the bank inputs at AC ground, and takes
the bank's capacitance (c_ff) and Q (imaginary over real admittance, q) at each code into
bank_table.txt, with the mid-rail level (mid_v) of each code's operating point. q_min is the
least Q over the codes. The post script `python3 -m fringetank.analysis.steps bank_table.txt
c_ff --codes 8` is the trim bench's step code and prints dnl_lsb. c_unit_ff is C(7)/7 and
lsb_ff is (C(7) - C(0))/7. The transient runs at code 0 from the operating point for 12 cycles
of 100 steps and reads the off switches over the last 6: vgd_max_v and vbd_max_v are the
largest |Vgd| and |Vbd| (body on vss) of the three switches, forward_max_v the largest forward
drain junction bias (negative while reverse-biased), and gate_ripple_mv the peak to peak of
bit 2's gate.

tests/test_bank_bench.py runs the deck on the schematic netlist at tt. It holds c_unit_ff to
the kit's MIM model with a hand calculation (2 fF/um2 of area and 0.15 fF/um of perimeter, 658.8 fF for
18 x 18 um) within 2 percent, mid_sag_mv to the divider's hand figure at code 7 (66.0 mV)
within 10 percent, vbd_max_v and forward_max_v to the mid-rail level and the coupling share
1 - C(0)/C(7) within 30 mV, and gate_ripple_mv to a separate AC run of the same deck within
10 percent.

The cvmap and lc_varactor benches serve the varactor section study (doc/varactor_sections.rst)
and have no row. lc_varactor's post script, `python3 -m fringetank.analysis.prediction`, takes
the carrier at each tune voltage from the zero-crossing code and predicts it from the AC runs
with the large-signal method, and prints the transient gain, the large-signal and small-signal
predictions, and the error of the large-signal one, for the pairs 0.5 to 0.6, 0.9 to 1.0 and
1.3 to 1.4 V.

The osc bench's post script, `python3 -m fringetank.analysis.osc`, reads every MOS of the
netlist that ngspice ran (run.sp and cells.spice, flattened), so no device is left out, and
takes over each run's saved window the least peak to peak of the tank pin, the greatest mean
current from vvdd and vvref together (over the whole carrier cycles of the window, because the
supply current carries the carrier), the greatest of |Vgs|, |Vgd|, |Vds|, |Vbs| and |Vbd|, and
the greatest forward body junction voltage. Its log names the worst device, pair and run. A
dead core prints a swing near zero and no carrier, never a void run. The deck sets trtol to
30, because the bond wires ring near 7.5 GHz and the default held the step near 50 ps: one run
then took 54 s against 28 s, and the carrier and swing moved by 0.03 and 0.006 percent
(tt, code 7, 0.3 V, at no commit). After the sign-off, `python3 -m fringetank.analysis.carriers --check`
holds every realised Q within 31 to 33 (`make test` runs it).

The tuning bench runs each bank code as one transient from its own operating point, with a
1 ns kick that grows from 1 mA at code 0 to 3 mA at code 7, so that the tank starts near its
final swing. The tune source then steps through the nine tune voltages. Each step holds for
100 ns, ten times the tune network's slowest time constant, and then for ten cycles of the
code's lowest carrier, and the first step holds 250 ns from the kick. The slowest time
constant is the varactor's bias network, 10 ns by design, against 2.9 ns for the 200 Ohm
source into vtune's 14.5 pF. The step limit is 100 ps at every code, 42 to 68 points a cycle.
At 110 and 120 ps (40 points a cycle at codes 1 and 3) the carrier wobbled by some 20 ppm from
cycle to cycle at ff_cold, where a harmonic of the large swing meets the bond wires' 7.5 GHz
mode as the trapezoidal rule shifts it, and two windows failed the settle test (a sign-off run
at 0c0c208). tests/test_tuning_deck.py holds the holds and step limits to the carrier table.
The post script, `python3 -m fringetank.analysis.tuning`, finds the steps in the tune source's
own trace and takes at each an 8-cycle window of the zero-crossing code after the settling
time, with its 10 ppm test between the window's halves. A window that fails it fails the run.
The gain at mid tune is |f(1.0 V) - f(0.8 V)| / 0.2 V, the gain ratio takes the six 0.2 V
steps of each code and reports the worst code, and overlap_min_mhz is the least overlap of
the tune ranges of neighbouring codes, negative for a gap. The script also prints the swing
and the supply over every window and the realised Q at every point.

Three checks run after the sign-off in `make test`. `python3 -m fringetank.analysis.carriers --check`
holds every realised Q of the osc and tuning runs within 31 to 33.
`python3 -m fringetank.analysis.agree --osc` holds the tuning bench's swing, supply and
carrier to the osc bench's at the four points both run (codes 0 and 7 at 0.3 and 1.5 V) at
every corner and inductor, within 1, 1 and 0.2 percent, and `--plain` holds the tuning
bench's carrier of code 3 at 0.9 V (tt, 100 nH) to that of the carrier bench, a plain
transient of the core measured by ngspice's own measure on falling crossings, within 20 ppm.
The next tune step lies some 1000 ppm away, so a wrong window or step fails it.

tests/test_steps.py holds the step code to a hand-worked list and its refusal cases.
tests/test_trim_bench.py holds the simulated string at tt to a hand calculation of one unit
from the kit's model equations, and tests/test_mirror_bench.py holds the mirror's output to
eight times its input.

## Checks and faults

| check | reads | judges |
|---|---|---|
| fringetank.checks.ring_net | the GDS of a guard-ring cell | a closed tap ring, one net from tap to metal1, the tie label on it |
| fringetank.checks.guard_ring | the GDS of a varactor cell | every deep n-well lies inside a closed p-tap ring whose net carries a metal1 label (vss with `--net vss`) |

`make rings` builds the views and runs both on every cell, and fails if any cell fails.
`make guard` runs the guard-ring check alone on the varactors as built. Each check prints one
PASS or FAIL line a cell, and any error it cannot judge ends as FAIL.

The fault guard_ring_gap (tests/faults/guard_ring_gap.patch) opens every ring that the ring
generator draws at one corner. Its [[fault]] entry in signoff/primitives.toml rebuilds the views
with the patch in a copy of the project and runs `make guard`, which must report the gap.

## Analysis

fringetank/analysis/fm.py holds equations 3 to 5 of A 1.48-mW Low-Phase-Noise Analog Frequency
Modulator for Wireless Biotelemetry (Section II-A and Section III): the destination-SNR
overestimate from the small-signal and large-signal gains, the figure of merit, and the Carson
bandwidth. tests/test_fm.py holds each to the paper's figures (26.4 dB, -166.5 dBc/Hz,
100.5 kHz). The functions take keyword arguments only, and refuse a non-positive input, a
large-signal gain above the small-signal one, and an offset at or above the carrier. The
overestimate and the figure of merit take the difference of logarithms, so extreme but valid
inputs give a finite figure (a small-signal gain 10^400 times the large-signal one gives
8000 dB). The Carson bandwidth, 2 (beta + 2) fm, refuses a result past the float range, and
every function refuses an integer input beyond it.

fringetank/analysis/largesignal.py holds equation 2 of the same paper (Section II-A), the
average capacitance of a C-V curve under a sine swing, taken on 4096 phases of a table read
from the cvmap bench. A section is modelled as the core connects it, with its coupling and
fixed capacitors and a channel swing that follows the coupling ratio. The module predicts the
tuning curve, the step gains and their ratio, and the channel swings, and refuses a table that
does not span the swing, a missing point and a garbled field. tests/test_largesignal.py holds
it to a constant C that comes back unchanged, a linear C(V) whose average is its mid value,
and a quadratic one whose average is worked out in the test.

fringetank/analysis/zerocross.py measures a frequency from the rising crossings of a trace
about its local mean, over a window counted in cycles after a settling time counted in cycles.
The local mean is a straight line fitted over the window to each crest-to-crest cycle's mean,
so that a drifting baseline does not move the crossings: a 210.14 MHz sine of 0.53 V
on a baseline moving 11.2 mV/us read 16 ppm off about a fixed level, with both window halves
off alike, and reads within 1 ppm about the local mean (tests/test_zerocross.py). Each
crossing is placed on the cubic through the two samples on either side of it (on the line
between its two samples at the trace's ends). A straight line misplaces a crossing of a
distorted sine by an amount that wanders from cycle to cycle as the samples slide along it:
at 40 points a cycle and 120 ns of settling, the worst of eight window halves of a tuning run
sat 4.8 to 7.1 ppm apart on lines and 1.5 to 4.1 ppm on cubics (scratch runs of codes 0 and 7
at tt and ss_cold with 220 ns holds, before C1, C2 and the bank unit grew, at no commit). A
window whose two halves differ by more than 10 ppm, too few crossings, a flat trace, and a
missing or garbled table are refused, and a missing frequency is never printed. The osc,
tuning and lc_varactor post scripts use it.

fringetank/analysis/sections.py is the section study on the cvmap tables, and `make study`
writes its tables and plot into doc/varactor_sections/. After a sign-off, `make curves`
(fringetank/analysis/curves.py) sets the tuning bench's curves at tt and ss_cold against the
study's prediction in the same folder.

## Finger sizes

A finger size is probed with an ngspice operating point at tt, ss and ff before a drawer may
use it (`make probes` rewrites fringetank/tech/probed.py). The plan reports that some
nfet_01v8 bins of 1 and 2 um width at 0.8 to 1 um length stop ngspice with a negative Dsub.
On this machine's kit and ngspice 45 those sizes ran clean on the combined library and on the
ngspice library. The drawers still refuse any size that has not been probed.

## Sign-off status

`signoff run signoff/primitives.toml` ends in SIGNOFF OPEN. DRC (Magic's full rules and the
KLayout deck) and extraction pass on all fifteen cells, and LVS passes on the varactors,
mirrors, trim strings and banks. signoff's LVS fails each guard ring with "the schematic holds no device",
because a tap ring has none. That item stays open as a `tool:` row, and the project's ring-net
check (fringetank/checks/ring_net.py, run by `make test`) stands in for it. The cv, mirror, trim and
bank benches meet their rows at every corner, the mirror and trim benches meet their mismatch
rows over the 30 samples at tt, and the guard_ring_gap fault is caught. signoff does not run
the cvmap and lc_varactor benches in `signoff run`, because no row uses them (its note says
so), so they run on the extracted cell only with `signoff sim` and `make study`.
tests/test_study_benches.py runs both decks on the schematic netlist at tt in `make test`, holds
three cvmap points to a second simulation (the current of a slow ramp on the same node, within
5 percent), and holds the lc_varactor prediction within the core's prediction limit of 25
percent and each transient carrier within 0.1 percent of the tank's small-signal resonance. The bank
bench meets both bank rows at every corner, so every row of the specification's primitives
part is met.

`signoff run signoff/vco.toml` judges the core on the project's extraction of its layout
(doc/core.rst, Layout and Extraction). DRC (Magic's full rules and the KLayout deck), LVS (13
ports and 83 devices) and the extraction check (2971 fF and 66 wire resistors) pass, and
vco_core.area_um2 is 49177, over the 40000 um2 of the area stretch row. At commit 017bb33 (`bash .ci/run` on a fresh clone with
`taskset -c 0-4`, 1088 s), the osc bench gave over the three inductors (l_tol of -0.05, 0 and
+0.05):

| corner | tt | tt_cold | tt_hot | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|---|
| osc.swing_min_vpp | 1.159/1.186/1.213 | 1.148/1.175/1.201 | 1.164/1.193/1.220 | 0.755/0.780/0.803 | 0.731/0.758/0.785 | 1.517/1.544/1.569 | 1.500/1.525/1.549 |
| osc.supply_max_ma | 0.383/0.383/0.383 | 0.377/0.377/0.377 | 0.388/0.388/0.388 | 0.276/0.276/0.276 | 0.287/0.287/0.287 | 0.499/0.499/0.499 | 0.508/0.508/0.508 |
| osc.stress_max_v | 1.654/1.654/1.654 | 1.653/1.653/1.655 | 1.654/1.654/1.654 | 1.603/1.606/1.608 | 1.604/1.607/1.609 | 1.791/1.791/1.791 | 1.793/1.793/1.792 |
| osc.forward_max_v | 0.186/0.191/0.195 | 0.193/0.198/0.203 | 0.177/0.182/0.187 | 0.136/0.140/0.143 | 0.127/0.130/0.133 | 0.246/0.249/0.252 | 0.223/0.226/0.230 |

The startup bench gave t90 of 1.34 to 1.35 us at ss_cold and 1.46 to 1.48 us at ss_hot (worst
1.48 us at ss_hot and 95 nH, against at most 10 us), and the spread bench's 30 samples at tt
met every mismatch row: band_low_mc 158.24 to 158.27 MHz, band_high_mc 217.02 to 217.08 MHz,
gain_mid_mc 1.923 to 1.962 MHz/V, swing_mc 1.1625 to 1.2141 Vpp and supply_mc 0.3795 to
0.3868 mA. So supply, swing, startup and the five mismatch rows are met on the extracted core
at every corner, inductor and sample, and stress and forward are met there in steady oscillation
(doc/core.rst, Coarse bank); all of them are off signoff/pending. The osc,
startup and spread benches did not change at the next commit.

At commit 25c94c4 (`taskset -c 0-7 signoff sim signoff/vco.toml tuning` on a fresh clone, 577 s
with the extraction), the tuning bench gave on the extracted core over the three inductors:

| corner | tt | tt_cold | tt_hot | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|---|
| tuning.f_low_mhz | 162.30/158.26/154.50 | 162.34/158.29/154.53 | 162.27/158.22/154.47 | 156.97/153.06/149.43 | 156.91/153.00/149.36 | 168.21/164.05/160.17 | 168.05/163.88/160.01 |
| tuning.f_high_mhz | 222.66/217.05/211.85 | 222.84/217.23/212.02 | 222.43/216.83/211.63 | 220.90/215.34/210.18 | 220.49/214.94/209.79 | 224.78/219.14/213.90 | 224.37/218.74/213.51 |
| tuning.gain_mid_min_mhz_v | 1.29/1.25/1.22 | 1.30/1.26/1.22 | 1.25/1.22/1.18 | 1.38/1.34/1.29 | 1.21/1.18/1.15 | 1.23/1.21/1.19 | 1.23/1.20/1.17 |
| tuning.gain_mid_max_mhz_v | 3.15/3.06/2.99 | 3.18/3.09/3.00 | 3.05/2.97/2.90 | 3.58/3.46/3.36 | 3.17/3.09/3.01 | 2.91/2.82/2.74 | 2.86/2.79/2.72 |
| tuning.gain_ratio | 1.24/1.26/1.27 | 1.32/1.32/1.32 | 1.35/1.36/1.36 | 1.48/1.47/1.47 | 1.31/1.30/1.30 | 1.37/1.38/1.38 | 1.46/1.46/1.47 |
| tuning.overlap_min_mhz | -8.91/-8.69/-8.48 | -8.88/-8.65/-8.45 | -8.98/-8.75/-8.55 | -9.79/-9.55/-9.32 | -9.87/-9.62/-9.39 | -7.99/-7.78/-7.59 | -8.07/-7.87/-7.67 |

- band_low is met: the lowest carrier is 168.21 MHz at ff_cold and 95 nH (code 7, 1.5 V),
  against at most 174 MHz.
- band_high misses: the highest carrier is 209.79 MHz at ss_hot and 105 nH (code 0, 0.3 V),
  against at least 216 MHz, and nine of the 21 corner and inductor runs fall under it. The
  extraction lowered code 0 by 3.9 to 4.1 percent and code 7 by 1.6 to 1.9 percent against the
  schematic's carriers (doc/design_review.rst, finding 26). The row stays on signoff/pending
  with this figure; the next part of step 7 restores the band.
- gain_mid_low, gain_mid_high and gain_ratio are met: the mid-tune gain runs from 1.15 MHz/V
  (ss_hot, 105 nH) to 3.58 MHz/V (ss_cold, 95 nH), and the worst ratio is 1.48 (ss_cold,
  95 nH), against 1.0 to 5.0 MHz/V and 3.
- band_overlap (stretch) misses by 9.87 MHz at ss_hot and 95 nH.

The worst window halves sat 7.37 ppm apart (tt_cold, 105 nH, code 7 at 0.7 V), against the
10 ppm test, and the realised Q ran from 31.68 to 32.22 over the run's figures. The carrier
table (benches/carriers.csv) is rebuilt from this run.

Before the layout, at commit f1eb005 (`taskset -c 2-7 signoff run signoff/vco.toml`), the osc
and tuning benches gave on the schematic over the three inductors:

| corner | tt | tt_cold | tt_hot | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|---|
| osc.swing_min_vpp | 1.182/1.210/1.235 | 1.171/1.196/1.221 | 1.194/1.221/1.247 | 0.801/0.825/0.848 | 0.783/0.810/0.836 | 1.533/1.559/1.581 | 1.520/1.544/1.565 |
| osc.supply_max_ma | 0.383/0.383/0.383 | 0.377/0.378/0.378 | 0.389/0.389/0.389 | 0.276/0.276/0.276 | 0.288/0.288/0.288 | 0.499/0.499/0.499 | 0.508/0.508/0.508 |
| osc.stress_max_v | 1.659/1.664/1.667 | 1.660/1.664/1.668 | 1.657/1.661/1.665 | 1.611/1.614/1.617 | 1.613/1.616/1.619 | 1.790/1.796/1.806 | 1.792/1.792/1.792 |
| osc.forward_max_v | 0.205/0.210/0.215 | 0.213/0.218/0.222 | 0.196/0.201/0.206 | 0.149/0.152/0.155 | 0.139/0.142/0.146 | 0.262/0.265/0.267 | 0.239/0.242/0.245 |
| tuning.f_low_mhz | 165.31/161.19/157.37 | 165.34/161.22/157.39 | 165.28/161.16/157.34 | 159.72/155.73/152.03 | 159.65/155.66/151.96 | 171.64/167.38/163.42 | 171.44/167.19/163.23 |
| tuning.f_high_mhz | 232.52/226.65/221.21 | 232.68/226.81/221.36 | 232.29/226.43/220.99 | 231.15/225.32/219.91 | 230.77/224.95/219.55 | 234.24/228.36/222.91 | 233.87/228.00/222.55 |
| tuning.gain_mid_min_mhz_v | 1.54/1.49/1.45 | 1.54/1.49/1.45 | 1.50/1.45/1.40 | 1.61/1.56/1.51 | 1.46/1.43/1.40 | 1.44/1.42/1.41 | 1.43/1.40/1.37 |
| tuning.gain_mid_max_mhz_v | 4.04/3.93/3.83 | 4.05/3.94/3.83 | 3.92/3.81/3.71 | 4.53/4.39/4.26 | 4.14/4.04/3.94 | 3.55/3.45/3.36 | 3.53/3.44/3.35 |
| tuning.gain_ratio | 1.34/1.36/1.37 | 1.32/1.34/1.35 | 1.43/1.44/1.44 | 1.45/1.43/1.43 | 1.28/1.29/1.29 | 1.43/1.43/1.44 | 1.52/1.52/1.53 |
| tuning.overlap_min_mhz | -9.82/-9.58/-9.36 | -9.76/-9.52/-9.30 | -9.92/-9.68/-9.46 | -10.82/-10.55/-10.30 | -10.94/-10.67/-10.42 | -8.82/-8.59/-8.38 | -8.91/-8.69/-8.47 |

Every row holds on the schematic at every corner and inductor, so the /schematic items of
band_low, band_high, gain_mid_low, gain_mid_high, gain_ratio, supply, swing, stress and forward
pass and have no pending row, and the main rows wait for the layout:

- band_low: the lowest carrier is 171.64 MHz at ff_cold and 95 nH (code 7, 1.5 V), against
  at most 174 MHz.
- band_high: the highest carrier is 219.55 MHz at ss_hot and 105 nH (code 0, 0.3 V), against
  at least 216 MHz.
- gain_mid_low and gain_mid_high: the mid-tune gain runs from 1.37 MHz/V (ff_hot, 105 nH,
  code 7) to 4.53 MHz/V (ss_cold, 95 nH, code 0), against 1.0 to 5.0 MHz/V.
- gain_ratio: the worst code's ratio is 1.527 at ff_hot and 105 nH (code 1), against 3.
- band_overlap, a stretch row: every pair of neighbouring codes leaves a gap, the widest
  10.94 MHz at ss_hot and 95 nH, so the row is printed as missed (it gates nothing).
- osc: the least swing is 0.783 Vpp (ss_hot, 95 nH, code 7, 0.3 V), the greatest supply
  0.508 mA (ff_hot, 100 nH, code 7, 0.3 V), the greatest stress 1.806 V (|Vds| of the bank's
  bit-2 switch, ff_cold, 105 nH, code 0, 1.5 V) and the greatest forward bias 0.267 V (Vbs of
  section 1's varactor, ff_cold, 105 nH, code 7, 0.3 V).

The worst window halves of the tuning bench sat 8.84 ppm apart (ff_cold, 105 nH, code 1 at
0.8 V), against the 10 ppm test. The realised Q ran from 31.7 to 32.3 over the 1596 figures of
both benches. Against the osc bench, at the 84 points both run, the tuning bench's swing came
within 0.10 percent, its supply within 0.035 percent and its carrier within 0.004 percent, and
its carrier of code 3 at 0.9 V came within 0.85 ppm of the carrier bench's plain transient
(190.1381 MHz; `signoff sim signoff/vco.toml carrier --corner tt --at l_tol=0.0` at ab766c1).

The band needed the core to change. With C1 and C2 of 6.2 pF and an 18 um bank unit, the first
tuning run (scratch, before commit c355057) read 180.55 MHz at the band's bottom (ff_cold,
95 nH), over 174 MHz, and a mid-tune gain of 5.42 MHz/V at code 0 (ss_cold, 95 nH), over
5.0 MHz/V, because code 0 sat near 252 MHz. C1 and C2 of 7.5 pF (the plan's first cut) and an
18.5 um bank unit lower every carrier and the top codes most, which meets both rows with
band_high still 3.5 MHz clear.

The startup bench ramps vdd, the tank's supply, vref and the bank and trim inputs from 0 V
over 1 us at code 7 and 1.5 V of tune, with vtune and vbody behind the largest source
resistance (200 Ohm) and no kick, and runs 14 us. At commit bdc0d31 (`taskset -c 0,1 signoff
sim signoff/vco.toml startup`) it gave:

| corner | 95 nH | 100 nH | 105 nH |
|---|---|---|---|
| ss_cold, t90 (us) | 1.32 | 1.32 | 1.32 |
| ss_cold, final swing (Vpp) | 0.872 | 0.900 | 0.926 |
| ss_hot, t90 (us) | 1.43 | 1.43 | 1.42 |
| ss_hot, final swing (Vpp) | 0.851 | 0.883 | 0.911 |

The worst t90 is 1.43 us at ss_hot and 95 nH, against at most 10 us. The core does not
oscillate while its supply ramps; the swing grows from about 1.1 us and reaches 90 percent some
0.32 to 0.43 us after the ramp ends. doc/core.rst gives the checks of the step limit and of the
envelope.

The spread bench runs 30 fixed-seed mismatch samples at tt with the nominal inductor, three
runs a sample. At commit bdc0d31 (`taskset -c 0,1 signoff sim signoff/vco.toml spread --samples
30`), every sample met every mismatch row:

| figure | least (sample) | greatest (sample) | mean | sigma | limit |
|---|---|---|---|---|---|
| spread.f_low_mhz | 161.174 (7) | 161.203 (10) | 161.191 | 0.0064 | at most 174 |
| spread.f_high_mhz | 226.629 (30) | 226.686 (20) | 226.649 | 0.0111 | at least 216 |
| spread.gain_mid_mhz_v | 2.3725 (30) | 2.4277 (20) | 2.3919 | 0.0115 | 1.0 to 5.0 |
| spread.f_mid_mhz | 190.121 (7) | 190.169 (20) | 190.135 | 0.0105 | none |
| spread.swing_vpp | 1.1764 (7) | 1.2480 (23) | 1.2120 | 0.0188 | at least 0.4 |
| spread.supply_ma | 0.37926 (6) | 0.38995 (1) | 0.38330 | 0.00251 | at most 1.0 |

The carriers hardly move with mismatch (sigma 6 to 11 kHz), because the inductor, C1 and C2
are board parts without mismatch and the MIMs are large; the swing and supply follow the
mirror's and the string's mismatch. The worst window halves sat 1.93 ppm apart. The same deck
without mismatch (`signoff sim signoff/vco.toml spread --corner tt --samples 0`, at bdc0d31) is a
second simulation of the tuning bench's points at tt and 100 nH (at 4e57d3d): f_low 161.18999
against 161.18986 MHz, f_high 226.65050 against 226.65050 MHz, f_mid 190.13495 against
190.13480 MHz, gain_mid 2.3934 against 2.3951 MHz/V (the tuning bench reaches 1.0 V from 0.9 V),
swing 1.20988 against 1.20988 Vpp and supply 0.382673 against 0.382675 mA.

The startup and mismatch rows held on the schematic, and the main rows, which waited for the
layout, are met on it (above). The prediction row's bench is not built yet,
and it stays on signoff/pending failing with 'there is no [[bench]] named ...'. Its /schematic
row is off the list, because signoff makes no item for a bench that does not exist and asked for
it to be removed ('nothing fails under the pending row'), and so are the vco:faults rows of the
faults not built yet. Those faults stay printed under brief:fault (quarter_width, trim_short and
small_signal_prediction), each until its [[fault]] entry exists.

| work | runs | simulated us | time |
|---|---|---|---|
| osc, one deck (4 runs) at tt, `taskset -c 0,1` | 4 | 1.4 | 23 s |
| tuning, one deck (8 runs) at tt, `taskset -c 0,1` | 8 | 12.8 | 187 s |
| tuning, whole (7 corners, 3 inductors), `taskset -c 2,3` | 168 | 268 | 2012 s |
| carrier, one run | 1 | 0.8 | 12 s |
| startup, whole (ss_cold and ss_hot, 3 inductors), `taskset -c 0,1` | 6 | 84 | 176 s |
| spread, whole (30 samples at tt), `taskset -c 0,1` | 90 | 33.5 | 220 s |
| core's extraction (`make pex`: Magic c and rc, the reduction) | | | 10 s |
| comparison with Magic (`make compare`, 3 netlists, codes 0 and 7), `taskset -c 2-4` | 6 | 2.1 | 345 s |
| osc, one deck at tt on the project's extraction, `taskset -c 0,1` | 4 | 1.4 | 19.2 s |
| osc, one deck at tt on the schematic, `taskset -c 0,1` | 4 | 1.4 | 15.5 s |
| osc, one deck at tt on Magic's c extraction, `taskset -c 0,1` | 4 | 1.4 | 75.6 s |
| core's DRC, LVS and extraction check | | | 18 s |
| `signoff run signoff/vco.toml`, spec, on the extraction, `taskset -c 0-4` | | | 759 s |
| `bash .ci/run` on a fresh clone, `taskset -c 0-4` | | | 1088 s |
| `bash .ci/run` on a fresh clone, `taskset -c 0,1` | | | 2863 s |

`bash .ci/run` on a fresh clone at 25c94c4, with an empty HOME and `taskset -c 0,1`, took 2863 s
(47 min 43 s) while a second clone ran on cores 2 and 3. The vco sign-off's spec check took
2169 s of it, the primitives' 429 s (with the comparison running beside it), and pytest 1780
passed with 5 listed xfails. That run ended red only because four pending rows (band_low,
gain_mid_low, gain_mid_high and gain_ratio) had been met; the next commit removed them.

The rows from the core's extraction down were taken on the netlists of commit 017bb33: Magic's
two extractions took 9.0 s and the reduction 0.8 s; the comparison ran its three netlists side
by side, and Magic's rc netlist (6415 mesh nodes after the quick ones are eliminated, 36,804
resistors) took 5.5 of its 6.7 CPU-minutes; DRC, LVS and the extraction check are the times
signoff printed in the run of commit 017bb33. The project's netlist runs one osc deck at 13.7 s
a simulated microsecond against the schematic's 11.1 s and Magic's c netlist's 54.0 s
(doc/core.rst). The tuning bench's decks grew by 4.1 percent (12.78 to 13.30 us a deck) in simulated time at commit
25c94c4 (80 ns of settling and a 12-cycle window, against 100 ns and 8 cycles).

The deck times were taken at f1eb005 (`signoff sim signoff/vco.toml osc` and `tuning`, `--corner
tt --at l_tol=0.0`) while signoff's whole run of the core used cores 2 to 7, and the whole
tuning bench at ab766c1 while lighter work used cores 4 to 7. A tuning deck runs 8 codes
of 1.51 to 1.69 us at a 100 ps step limit. The core's netlist holds 89 instances (MOS with m=
count once), 37 of them res_xhigh_po, and the board 38. The startup and spread times were taken
at bdc0d31 while the quarter-width runs used cores 2 to 7. One startup run (ss_cold, 100 nH,
`taskset -c N`) took 87 s at a 200 ps step limit, 58 s at 300 ps and 42 s at 400 ps; the bench
runs at 300 ps (doc/core.rst). In a 2 us run of the startup deck (scratch, at no commit), the
kit's res_xhigh_po units took about 80 percent of ngspice's time: 7 s against 1.5 s with each
unit replaced by an ideal resistor of about its value.

At commit 916576b (`signoff run signoff/primitives.toml` on a fresh clone), the benches gave
on the extracted cells:

| corner | tt | tt_cold | tt_hot | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|---|
| cv.ratio | 2.910 | 2.991 | 2.813 | 3.006 | 2.827 | 2.975 | 2.803 |
| mirror.error_pct | 2.23 | 2.18 | 2.60 | 2.22 | 2.66 | 2.13 | 2.54 |
| mirror.vgs | 0.759 | 0.771 | 0.745 | 0.788 | 0.761 | 0.755 | 0.728 |
| trim.ratio | 2.140 | 2.140 | 2.140 | 2.135 | 2.136 | 2.141 | 2.141 |
| trim.dnl_lsb | 0.079 | 0.090 | 0.071 | 0.148 | 0.093 | 0.070 | 0.061 |
| trim.iref_ua | 27.8 | 27.5 | 28.2 | 19.9 | 20.8 | 36.6 | 37.3 |
| trim.iout_ua | 221.4 | 218.4 | 225.0 | 158.5 | 165.9 | 290.9 | 296.8 |
| trim.r_default_kohm | 37.76 | 37.79 | 37.63 | 43.68 | 43.34 | 32.09 | 31.99 |

The worst corners are ff_hot for cv.ratio, ss_hot for mirror.error_pct and ss_cold for the trim
rows. The reference current is read at the default code, 4. Note that ngspice holds the string
flat over temperature (tests/misses.md), so the temperature spread of the reference current
above is too small.

Over the 30 fixed-seed mismatch samples at tt of the same run, mirror.error_pct ran from 1.74 %
(sample 26) to 2.77 % (sample 18), with a sigma of 0.26 %, and trim.dnl_lsb from 0.020 (sample
4) to 0.198 LSB (sample 25), with a sigma of 0.045 LSB. `signoff sim signoff/primitives.toml
mirror --corner ss_cold --samples 30` at the same commit gave 1.76 to 2.83 % at ss_cold, which is
not a corner of the row.

The trim codes at tt, ss_cold and ff_hot, from the same run's trim_table.txt:

| code | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| tt, kOhm | 22.73 | 26.38 | 30.15 | 33.77 | 37.76 | 41.32 | 45.13 | 48.65 |
| tt, uA | 43.7 | 38.3 | 34.0 | 30.8 | 27.8 | 25.6 | 23.6 | 22.1 |
| ss_cold, kOhm | 26.18 | 30.34 | 34.71 | 38.81 | 43.68 | 47.58 | 52.19 | 55.89 |
| ss_cold, uA | 31.6 | 27.7 | 24.5 | 22.2 | 19.9 | 18.4 | 16.9 | 15.9 |
| ff_hot, kOhm | 19.28 | 22.38 | 25.57 | 28.65 | 31.99 | 35.04 | 38.25 | 41.28 |
| ff_hot, uA | 58.0 | 51.0 | 45.4 | 41.1 | 37.3 | 34.4 | 31.8 | 29.6 |

At commit d08dfb9 (`bash .ci/run` on a fresh clone), the bank bench gave on the extracted
capbank_medium, with wire resistance:

| corner | tt | tt_cold | tt_hot | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|---|
| bank.q_min | 97.5 | 107.2 | 88.6 | 82.1 | 69.2 | 134.5 | 99.6 |
| bank.dnl_lsb | 0.0237 | 0.0236 | 0.0238 | 0.0205 | 0.0206 | 0.0274 | 0.0275 |
| bank.c_unit_ff | 692.2 | 692.2 | 692.1 | 775.6 | 775.5 | 613.6 | 613.6 |
| bank.lsb_ff | 606.5 | 606.8 | 606.2 | 684.7 | 684.1 | 533.6 | 533.2 |
| bank.mid_sag_mv | 65.6 | 65.6 | 65.6 | 59.1 | 59.1 | 71.0 | 71.0 |
| bank.vgd_max_v | 1.319 | 1.319 | 1.312 | 1.235 | 1.231 | 1.388 | 1.371 |
| bank.vbd_max_v | 1.342 | 1.342 | 1.334 | 1.255 | 1.251 | 1.414 | 1.395 |
| bank.forward_max_v | -0.461 | -0.461 | -0.453 | -0.368 | -0.365 | -0.539 | -0.520 |
| bank.gate_ripple_mv | 102.6 | 102.6 | 102.4 | 93.9 | 93.8 | 111.9 | 111.6 |

The worst Q is at ss_hot (69.2, at code 7) and the worst step error at ff_hot (0.0275 LSB). The
off switches' voltages are read at code 0 with 1 Vpp on top; the largest |Vgd| (1.388 V) and
|Vbd| (1.414 V) are at ff_cold, and no drain junction is forward-biased at any corner (the
least reverse bias is 0.365 V, at ss_hot). The schematic netlist at tt (the deck of
tests/test_bank_bench.py, run once more with ngspice at d08dfb9) gives c_unit_ff 658.81 fF
against the hand figure of 658.8 fF, mid_sag_mv 65.6 against 66.0 mV, vbd_max_v 1.347 V
against 1.345 V from the mid-rail level and the coupling share, and q_min 147.2, so the
extracted wiring takes about a third of the Q at tt.

`bash .ci/run` on a fresh clone at b556eaf, with an empty HOME and `taskset -c 0,1`, took
8 min 12 s (881 tests passed, 2 listed xfails), with the package installed into a new .venv.
The study benches add no sign-off time, and `make study` took 69 s at the same commit with
`taskset -c 4,5`. One `signoff sim signoff/primitives.toml lc_varactor --corner tt` took
1 min 22 s at the same commit with `taskset -c 3`, on the extracted cell (six transients of
0.85 us and the AC sweeps).

`bash .ci/run` on a fresh clone at d08dfb9, with an empty HOME and `taskset -c 0,1`, took
9 min 12 s (469 tests passed, 1 listed xfail). signoff's spec check took 466 s of it, nearly
all in the bank bench, whose extracted netlist with wire resistance holds about 15,000
resistors (each corner's run took 68 to 108 s on one core while the bank was drawn).

`bash .ci/run` at d25be64, with an empty HOME and `taskset -c 0,1`, took 59.6 s with
every package already installed (380 tests passed, 1 listed xfail). At the same commit,
`signoff run signoff/primitives.toml` alone took 20.4 s with `taskset -c 0,1` (one run), against
11.0 to 11.1 s for the six cells and one bench of commit f13fe06.

## Documents

- doc/design_review.rst: the findings of both reviews of the plan and what covers each.
- doc/varactor_sections.rst: the varactor section study, both arrangements and the chosen sections.
- doc/core.rst: the core's schematic, its varactor, and the rules it must meet.
- tests/misses.md: test cases that fail and are kept, with their reasons.
