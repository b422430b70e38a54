# talon-rail model bench

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import talon_model as model

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"
CALIBRATE = ROOT / "benches" / "calibrate.sp"
RAIL_MARGIN_V = 0.2
LEVEL_TOLERANCE_V = 0.2e-3
SEARCH_STEP_V = 0.5e-3
MOST_POINTS = 40
COMPARATOR_BRACKET_V = (0.1, 0.3)
COMPARATOR_HALVINGS = 9
COMPARATOR_RESOLUTION_V = 1e-3

# The logic holds each trial code four cycles of the 2 MHz clock and strobes at the third.
TRIAL_S = 2e-6
STROBE_S = 1.5e-6
STEP = "5n"
# rinp joins inp to its forcing source for operating points and is opened for the search's transient
FORCED_OHM = 1
OPEN_OHM = 1e15
STROBE = "tran 10n 450n"

NOISE = "noise v(vout) vref dec 20 10 100k"
HELD_TOLERANCE_MV = 0.3
_ERROR = re.compile(r"^\s*(error\b|fatal\b)|simulation\(s\) aborted|timestep too small|no such command|"
                    r"unable to open|undefined parameter|could not find a valid modelname|no such vector", re.I)
_VALUE = re.compile(r"^\s*(\S.*?)\s*=\s*(\S+)\s*$")
_DONE = "@@ready"


class BenchError(RuntimeError):
    """A simulation that failed or a check of the bench that did not hold."""


def progress(text):
    print(f"model: {text}", file=sys.stderr, flush=True)


def environment():
    try:
        values = {name: os.environ[f"SIGNOFF_{name.upper()}"] for name in ("dir", "header", "netlist", "vdd")}
        os.environ["SPICE_USERINIT_DIR"]
    except KeyError as missing:
        raise BenchError(f"{missing.args[0]} is not set; run this bench through signoff") from None
    return values


def substitute(text, signoff):
    return (text.replace("$SIGNOFF_HEADER", signoff["header"]).replace("$SIGNOFF_NETLIST", signoff["netlist"])
            .replace("$ROOT", str(ROOT)))


class Session:
    """One ngspice process in pipe mode on a deck of benches/model, kept loaded between analyses."""

    def __init__(self, deck, signoff):
        self.folder = Path(signoff["dir"])
        self.vdd = float(signoff["vdd"])
        self.log = (self.folder / deck).with_suffix(".log").open("w")
        self.log_name = self.log.name
        (self.folder / deck).write_text(substitute((DECKS / deck).read_text(), signoff))
        self.process = subprocess.Popen(["ngspice", "-p", deck], cwd=self.folder, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                                        errors="replace", bufsize=1)
        self.command("")

    def command(self, text):
        """Run control lines and return what they printed; any ngspice error fails the bench."""
        self.process.stdin.write(f"{text}\necho {_DONE}\n")
        self.process.stdin.flush()
        lines = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                raise BenchError(f"ngspice stopped; see {self.log_name}")
            self.log.write(line)
            if line.strip() == _DONE:
                break
            lines.append(line)
        errors = [line.strip() for line in lines if _ERROR.search(line)]
        if errors:
            self.log.flush()
            raise BenchError(f"ngspice failed on {text.splitlines()[0] if text else 'loading'!r}: "
                             f"{'; '.join(errors[:3])}; see {self.log_name}")
        return lines

    def values(self, analysis, expressions):
        """Run an analysis, then print each expression and read it back."""
        lines = self.command("\n".join([analysis, *(f"print {expression}" for expression in expressions)]))
        found = [float(match[2]) for match in map(_VALUE.match, lines)
                 if match and match[1].replace(" ", "") in {e.replace(" ", "") for e in expressions}]
        if len(found) != len(expressions) or not all(map(math.isfinite, found)):
            raise BenchError(f"{analysis!r} gave {found} for {expressions}; see {self.log_name}")
        self.command("destroy all")
        return found

    def set_code(self, code):
        for bit in range(model.BITS):
            self.command(f"alter vtrim{bit} dc = {self.vdd * (code >> bit & 1)}")

    def close(self):
        self.process.stdin.write("quit\n")
        self.process.stdin.close()
        self.process.wait()
        self.log.close()


class Search:
    """ea at each trim code in the calibration's configuration, with the comparator it drives."""

    def __init__(self, signoff):
        self.session = Session("search.sp", signoff)
        self.top = self.session.vdd - RAIL_MARGIN_V
        self.mid = self.session.values("op", ["v(xcore.mid)"])[0]
        self.points = {}
        self.code = None
        self.applied = None
        self.source = 0.9

    def output(self, source):
        """ea's output and input offset with inp's source at a value, at the present code."""
        self.session.command(f"alter vinp dc = {source:.12g}")
        level, offset = self.session.values("op", ["v(xcore.ea_out)", "v(xcore.inp)-v(vref)"])
        near = any(abs(level - other) < LEVEL_TOLERANCE_V / 2 for other, _ in self.points[self.code])
        if RAIL_MARGIN_V <= level <= self.top and not near:
            self.points[self.code].append((level, offset))
        return level

    def settle(self, code, target):
        """Move inp's source until ea's output sits within the tolerance of target."""
        if code != self.code:
            self.session.set_code(code)
            self.code = code
            self.points.setdefault(code, [])
        below = above = None
        source, step = self.source, SEARCH_STEP_V
        for _ in range(MOST_POINTS):
            level = self.output(source)
            if abs(level - target) <= LEVEL_TOLERANCE_V:
                self.source = source
                return source
            if level < target:
                below = (source, level)
            else:
                above = (source, level)
            if below and above:
                (low, low_level), (high, high_level) = below, above
                active = all(RAIL_MARGIN_V <= value <= self.top for value in (low_level, high_level))
                source = low + (target - low_level) * (high - low) / (high_level - low_level) if active else (low + high) / 2
                if active and not min(low, high) < source < max(low, high):
                    source = (low + high) / 2
            else:
                source += step if level < target else -step
                step *= 2
        raise BenchError(f"ea's output did not settle at {target:.4f} V at code {code}")

    def transfer(self, code, *levels):
        for level in levels:
            self.settle(code, level)
        return model.Transfer.from_points(self.points[code])

    def decision(self, source):
        """ea's output at the operating point, and whether one strobe reads it above mid."""
        self.session.command(f"alter vinp dc = {source:.12g}")
        level, out = self.session.values(STROBE, ["v(xcore.ea_out)[0]", "v(cmp)[length(time)-1]"])
        return level, out > self.session.vdd / 2

    def strobe(self, trials):
        """ea's output at the strobe of the last trial code, in one transient of the search's
        configuration that applies the trial codes in turn, with the comparator's clock held low."""
        if self.applied is None or self.applied != trials[:-1]:
            self.session.command("destroy all\ndelete all")
            self.session.command("alter @vclk[pulse] = [ 0 0 1 1n 1n 1n 2 ]")
            self.session.set_code(trials[0])
            self.code = None
            self.session.command(f"alter rinp = {OPEN_OHM:g}")
            stop = (model.BITS - 1) * TRIAL_S + STROBE_S + 10e-9
            self.session.command(f"stop when time = {STROBE_S:.9g}\ntran {STEP} {stop:.9g}")
            self.applied = trials[:1]
        while len(self.applied) < len(trials):
            change = len(self.applied) * TRIAL_S
            self.session.command(f"stop when time = {change:.9g}\nresume")
            self.session.set_code(trials[len(self.applied)])
            self.session.command(f"stop when time = {change + STROBE_S:.9g}\nresume")
            self.applied = trials[:len(self.applied) + 1]
        lines = self.session.command("print v(xcore.ea_out)[length(time)-1] time[length(time)-1]")
        found = [float(match[2]) for match in map(_VALUE.match, lines) if match]
        if len(found) != 2:
            raise BenchError(f"ea's output at the strobe of {trials} was not read; see {self.log_name}")
        return found[0]

    def clear_strobes(self):
        """Remove the transient's breakpoints, which would otherwise act on later analyses, and
        join inp to its forcing source again."""
        self.session.command(f"delete all\ndestroy all\nalter rinp = {FORCED_OHM:g}")
        self.applied = None

    def comparator_trip(self, code):
        """ea's output level at which the comparator's decision turns, by halving a bracket of strobes."""
        for width in COMPARATOR_BRACKET_V:
            low = self.settle(code, max(RAIL_MARGIN_V, self.mid - width))
            high = self.settle(code, min(self.top, self.mid + width))
            (low_level, low_high), (high_level, high_high) = self.decision(low), self.decision(high)
            if not low_high and high_high:
                break
        else:
            raise BenchError(f"the comparator's decision does not turn within {COMPARATOR_BRACKET_V[-1]} V of mid")
        for _ in range(COMPARATOR_HALVINGS):
            middle = (low + high) / 2
            level, high_decision = self.decision(middle)
            if high_decision:
                high, high_level = middle, level
            else:
                low, low_level = middle, level
        return (low_level + high_level) / 2, abs(high_level - low_level)


class Held:
    """ldo_core with its loop closed at 1 mA, at a held trim code."""

    def __init__(self, signoff):
        self.session = Session("held.sp", signoff)
        self.runs = {}

    def __call__(self, code):
        if code not in self.runs:
            progress(f"holding ldo_core at code {code}")
            self.session.set_code(code)
            vout, gate, vref, fb = self.session.values("op", ["v(vout)", "v(gate)", "v(vref)", "v(fb)"])
            self.runs[code] = {"vout": vout, "gate": gate, "vref": vref, "beta": fb / vout}
        return self.runs[code]

    def noise(self, code):
        """Output noise over 10 Hz to 100 kHz, integrated from the spectrum of .noise."""
        self.session.set_code(code)
        path = f"noise_{code}.dat"
        self.session.command(f"{NOISE}\nsetplot noise1\nwrdata {path} onoise_spectrum\ndestroy all")
        return model.integrated_noise(model.read_columns(self.session.folder / path, 2))


def whole(signoff):
    """The calibrate bench on the same seed, its cells replaced by signoff's and the rest inlined."""
    cells = set(re.findall(r"(?im)^\.subckt\s+(\S+)", Path(signoff["netlist"]).read_text()))
    lines = []
    for line in CALIBRATE.read_text().splitlines():
        match = re.match(r"\.include\s+\.\./spice/(\w+)\.spice\s*$", line)
        if match and match[1] in cells:
            continue
        lines.append(substitute((ROOT / "spice" / f"{match[1]}.spice").read_text() if match else line, signoff))
    title, *body = lines
    folder = Path(signoff["dir"])
    deck = folder / "calibrate.sp"
    deck.write_text("\n".join([title, f".include {signoff['header']}", f".include {signoff['netlist']}", *body]) + "\n")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, text=True, errors="replace")
    log = folder / "calibrate.log"
    log.write_text(done.stdout)
    errors = [line.strip() for line in done.stdout.splitlines() if _ERROR.search(line)]
    if done.returncode or errors:
        raise BenchError(f"calibrate.sp failed (exit {done.returncode}): {'; '.join(errors[:3])}; see {log}")
    return model.read_figures(log, ["vout_offset_mv", "trim_code"])


def main():
    parser = argparse.ArgumentParser(description="talon-rail model against the whole circuit at one corner and seed")
    parser.add_argument("--blocks-only", action="store_true", help="block runs and the model, no whole-circuit run")
    arguments = parser.parse_args()
    signoff = environment()

    # comparator's trip level at the untrimmed code
    progress("loading ldo_core in the search's configuration")
    search = Search(signoff)
    progress("finding the comparator's trip level")
    trip_level, bracket = search.comparator_trip(model.UNTRIMMED_CODE)
    comparator_offset = trip_level - search.mid
    resolution = max(COMPARATOR_RESOLUTION_V, bracket)

    # replay the search on ea's output at each strobe
    def strobe(trials):
        level = search.strobe(trials)
        progress(f"trial codes {trials}: ea's output {1000 * (level - trip_level):+.1f} mV from the trip level")
        return level

    progress("replaying the search")
    codes = model.replay(strobe, trip_level, resolution)
    search.clear_strobes()
    progress(f"search ends on code {' or '.join(map(str, codes))}")

    # error at each code from the held gate level, vref and beta
    progress("loading ldo_core with its loop closed")
    held = Held(signoff)

    transfers = {}

    def error(code):
        levels = held(code)
        transfers[code] = search.transfer(code, trip_level, levels["gate"])
        return model.output_error(levels["vref"], transfers[code], levels["gate"], levels["beta"])

    errors = {code: error(code) for code in codes}
    untrimmed = error(model.UNTRIMMED_CODE)
    code_model = codes[0]
    gate = held(code_model)["gate"]
    transfer = transfers[code_model]
    progress("integrating the output noise")
    noise = held.noise(code_model)
    search.session.close()

    figures = {
        "code_model": code_model,
        "codes_in_band": len(codes),
        "error_mv": abs(errors[code_model]) * 1000,
        "error_signed_mv": errors[code_model] * 1000,
        "error_untrimmed_mv": untrimmed * 1000,
        "offset_at_gate_uv": transfer.offset_at(gate) * 1e6,
        "offset_at_trip_uv": transfer.offset_at(trip_level) * 1e6,
        "comparator_offset_mv": comparator_offset * 1000,
        "ea_gain_db": 20 * math.log10(transfer.gain_at(trip_level)),
        "gate_v": gate,
        "beta": held(code_model)["beta"],
        "noise_uvrms": noise * 1e6,
    }

    # whole circuit on the same seed
    if not arguments.blocks_only:
        progress("calibrating the whole circuit")
        circuit = whole(signoff)
        code_circuit = round(circuit["trim_code"])
        if code_circuit not in range(1 << model.BITS) or abs(circuit["trim_code"] - code_circuit) > 1e-6:
            raise BenchError(f"the whole circuit's code reads {circuit['trim_code']}")
        circuit_error = circuit["vout_offset_mv"] / 1000
        difference = abs(held(code_circuit)["vout"] - model.TARGET_V - circuit_error) * 1000
        figures.update({
            "code_circuit": code_circuit,
            "error_circuit_mv": circuit_error * 1000,
            "held_difference_mv": difference,
            "codes_agree": int(code_circuit in errors),
            "agreement_mv": model.agreement(errors, code_circuit, circuit_error) * 1000,
        })
        if difference > HELD_TOLERANCE_MV:
            raise BenchError(f"ldo_core held at code {code_circuit} is {difference:.3f} mV from the whole circuit, "
                             f"more than {HELD_TOLERANCE_MV} mV, so this seed did not draw the same devices")
    held.session.close()

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, model.ModelInputError) as failure:
        print(f"model: {failure}", file=sys.stderr)
        sys.exit(1)
