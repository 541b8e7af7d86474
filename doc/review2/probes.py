import math
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

LIBRARY = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined/sky130.lib.spice"
FINGER = "sky130_fd_pr__nfet_01v8 W=5 L=1 nf=1"
ROW = re.compile(r"^row\s+(.*)$", re.MULTILINE)


def run(name, text, workdir):
    path = Path(workdir) / f"{name}.sp"
    path.write_text(text)
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=workdir)
    output = result.stdout + result.stderr
    if result.returncode != 0 or "fatal" in output.lower():
        sys.exit(f"{name}: ngspice failed\n{output[-2000:]}")
    return [[float(value) for value in line.split()] for line in ROW.findall(output)]


def control(body):
    return [".control", "set num_threads=1", *body, ".endc", ".end", ""]


# CASE 1: C-V OF ONE FINGER

FREQUENCY_CV = 200e6
CORNERS = [("tt", 27, 1.80), ("ss", -20, 1.62), ("ff", 85, 1.95)]
TUNES = [round(0.02 * step, 2) for step in range(91)]


def cv_deck(process, temperature, tap):
    lines = [
        f"cv {process} {temperature} C tap {tap} V",
        f".lib {LIBRARY} {process}",
        f".temp {temperature}",
        f"XM1 ch g ch 0 {FINGER}",
        f"Vg g 0 dc {tap} ac 1",
        "Vt ch 0 dc 0",
    ]
    body = [
        "foreach tune " + " ".join(f"{tune:.2f}" for tune in TUNES),
        "  alter vt dc = $tune",
        f"  ac lin 1 {FREQUENCY_CV:g} {FREQUENCY_CV:g}",
        f"  let channel = imag(i(vt)) / (2 * pi * {FREQUENCY_CV:g})",
        f"  let gate = -imag(i(vg)) / (2 * pi * {FREQUENCY_CV:g})",
        "  echo row $tune $&channel $&gate",
        "  destroy",
        "end",
    ]
    return "\n".join(lines + control(body))


def switch_point(tunes, capacitances):
    middle = (min(capacitances) + max(capacitances)) / 2
    pairs = list(zip(tunes, capacitances))
    for (tune_a, cap_a), (tune_b, cap_b) in zip(pairs, pairs[1:]):
        if (cap_a - middle) * (cap_b - middle) <= 0 and cap_a != cap_b:
            return tune_a + (middle - cap_a) * (tune_b - tune_a) / (cap_b - cap_a)
    return float("nan")


def case_cv(workdir):
    print("Case 1: gate-to-channel C of one W=5 L=1 finger at 200 MHz, body 0 V")
    print(f"{'corner':<14}{'tap V':>7}{'Cmax fF':>9}{'Cmin fF':>9}{'switch V':>10}{'Cgg switch V':>14}")
    for process, temperature, tap in CORNERS:
        rows = run(f"cv_{process}", cv_deck(process, temperature, tap), workdir)
        tunes = [row[0] for row in rows]
        channel = [row[1] * 1e15 for row in rows]
        gate = [row[2] * 1e15 for row in rows]
        print(f"{process + ' ' + str(temperature) + ' C':<14}{tap:>7.2f}{max(channel):>9.2f}"
              f"{min(channel):>9.2f}{switch_point(tunes, channel):>10.3f}"
              f"{switch_point(tunes, gate):>14.3f}")
    headroom = 1.95 - (1.95 - 0.3)
    print(f"ff oxide headroom at tap 1.95 V, tune 0.3 V: 1.95 - (1.95 - 0.3) = {headroom:.2f} V of gate amplitude")
    print()


# CASE 2: SUPPLY BOUNCE THROUGH THE BOND WIRES

DECOUPLING = [("none", 0.0), ("100 pF", 100e-12), ("3 nF", 3e-9)]


def bounce_deck(decoupling):
    lines = [
        "supply bounce",
        "Vboard board 0 dc 1.95",
        "Rvdd board vdd_wire 0.2",
        "Lvdd vdd_wire vdd_die 1.5n",
        "Cvdd vdd_die 0 0.3p",
        "Rvss 0 vss_wire 0.2",
        "Lvss vss_wire vss_die 1.5n",
        "Cvss vss_die 0 0.3p",
        "Iload vdd_die vss_die dc 0.4m",
        "Itank vdd_die vss_die dc 0 sin(0 2.4m 170meg)",
    ]
    if decoupling:
        lines.append(f"Cdecouple vdd_die vss_die {decoupling:g}")
    body = [
        "tran 0.05n 200n 0 0.05n",
        "let rail = v(vdd_die) - v(vss_die)",
        "meas tran high max rail from=150n to=200n",
        "meas tran low min rail from=150n to=200n",
        "echo row $&high $&low",
    ]
    return "\n".join(lines + control(body))


def case_bounce(workdir):
    print("Case 2: V(vdd_die) - V(vss_die) over 150 to 200 ns, board 1.95 V")
    print(f"{'decoupling':<12}{'max V':>10}{'min V':>10}{'over 1.95 mV':>14}")
    for label, decoupling in DECOUPLING:
        high, low = run(f"bounce_{len(label)}", bounce_deck(decoupling), workdir)[0]
        print(f"{label:<12}{high:>10.4f}{low:>10.4f}{(high - 1.95) * 1e3:>14.2f}")
    print()


# CASE 3: LOSS OF A VARACTOR FED THROUGH ITS TUNE RESISTANCE

FREQUENCY_TANK = 170e6
FINGERS = 12
SERIES = [0.0, 1e3, 10e3]
TUNES_LOSS = [0.9, 0.3]
TANK = 2.5e3
MARGIN = 2.0


def loss_deck(series, tune):
    lines = [f"varactor loss Rs {series:g} tune {tune:g}", f".lib {LIBRARY} tt", ".temp 27"]
    lines += [f"XM{index} ch g ch 0 {FINGER}" for index in range(1, FINGERS + 1)]
    lines.append("Vg g 0 dc 1.3 ac 1")
    if series:
        lines += [f"Vt tune 0 dc {tune:g}", f"Rs tune ch {series:g}"]
    else:
        lines.append(f"Vt ch 0 dc {tune:g}")
    body = [
        f"ac lin 1 {FREQUENCY_TANK:g} {FREQUENCY_TANK:g}",
        "let admittance = -i(vg)",
        "let conductance = real(admittance)",
        "let susceptance = imag(admittance)",
        "echo row $&conductance $&susceptance",
    ]
    return "\n".join(lines + control(body))


def case_loss(workdir):
    print(f"Case 3: {FINGERS} fingers, gate 1.3 V, tune through Rs, tt 27 C, 170 MHz")
    print(f"{'tune V':>7}{'Rs ohm':>8}{'Rp_eq ohm':>12}{'C fF':>9}{'Rp||2.5k ohm':>14}{'margin':>8}")
    for tune in TUNES_LOSS:
        for series in SERIES:
            name = f"loss_{int(series)}_{int(tune * 10)}"
            conductance, susceptance = run(name, loss_deck(series, tune), workdir)[0]
            parallel = 1 / (1 / TANK + conductance)
            resistance = 1 / conductance if conductance > 0 else float("inf")
            capacitance = susceptance / (2 * math.pi * FREQUENCY_TANK) * 1e15
            print(f"{tune:>7.1f}{series:>8.0f}{resistance:>12.4g}{capacitance:>9.1f}{parallel:>14.0f}"
                  f"{MARGIN * parallel / TANK:>8.2f}")
    print()


def main():
    with tempfile.TemporaryDirectory() as workdir:
        case_cv(workdir)
        case_bounce(workdir)
        case_loss(workdir)


if __name__ == "__main__":
    main()
