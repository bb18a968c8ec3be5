#!/usr/bin/env python3
"""Trim testbench"""

import argparse
import os
import queue
import subprocess
import sys
import threading

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from trim import procedure  # noqa: E402

SWEEP_START, SWEEP_STOP, SWEEP_STEP = -40, 125, 5
LEVEL_BITS = ["l5", "l4", "l3", "l2", "l1", "l0"]
SLOPE_BITS = ["s3", "s2", "s1", "s0"]
SUPPLY_LOW, SUPPLY_HIGH = 1.62, 1.98
SUPPLY_TEMPS = {"cold": -40.0, "hot": 125.0}


class SimulationError(RuntimeError):
    """ngspice failed or answered something unreadable."""


def deck_text(header, netlist):
    """Whole-IP deck with every code bit as a parameter."""
    lines = ["trim testbench",
             f".include {header}",
             f".include {netlist}",
             f".include {os.path.join(ROOT, 'ip', 'kusmo.spice')}",
             ".param " + " ".join(f"b{bit}=0" for bit in LEVEL_BITS + SLOPE_BITS),
             "vdd vdd 0 {vdd}"]

    # drive each code pin through 1 kohm from its level
    for bit in LEVEL_BITS + SLOPE_BITS:
        lines.append(f"v{bit} d{bit} 0 {{vdd*b{bit}}}")
        lines.append(f"r{bit} d{bit} {bit} 1k")
    lines += ["xdut vdd 0 vref " + " ".join(LEVEL_BITS + SLOPE_BITS) + " kusmo",
              "cload vref 0 10p",
              # steer the first operating point away from the beta multiplier's zero state
              ".nodeset v(xdut.vbn)=0.45",
              ".end"]
    return "\n".join(lines) + "\n"


def failure(lines):
    """The first line of ngspice output that voids a run, or None."""
    for line in lines:
        lowered = line.lower()
        if "error" in lowered or "no convergence" in lowered or "singular" in lowered:
            return line.strip()
    return None


class Ngspice:
    """One ngspice process in pipe mode, so a mismatch sample lasts the whole trim."""

    def __init__(self, deck, folder, log="trim.log"):
        self.process = subprocess.Popen(["ngspice", "-p", deck], cwd=folder, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                                        bufsize=1)
        self.lines = queue.Queue()
        self.log = open(os.path.join(folder, log), "w")
        threading.Thread(target=self._pump, daemon=True).start()
        self.marker = 0
        self.command("set num_threads=1")

    def _pump(self):
        for line in self.process.stdout:
            self.log.write(line)
            self.lines.put(line)
        self.lines.put(None)

    def command(self, text, timeout=900):
        """Send commands and return the output lines up to a marker."""
        self.marker += 1
        mark = f"TRIM_MARK_{self.marker}"
        self.process.stdin.write(text + f"\necho {mark}\n")
        self.process.stdin.flush()
        output = []
        while True:
            try:
                line = self.lines.get(timeout=timeout)
            except queue.Empty:
                raise SimulationError(f"no answer to {text!r}") from None
            if line is None:
                raise SimulationError(f"ngspice ended during {text!r}")
            if line.strip() == mark:
                break
            output.append(line)
        bad = failure(output)
        if bad:
            raise SimulationError(f"{text!r}: {bad}")
        return output

    def value(self, text, name):
        """Run `text` and return the number echoed as `name = value`."""
        for line in self.command(text):
            if line.startswith(f"{name} = "):
                try:
                    return float(line.split("=", 1)[1])
                except ValueError:
                    raise SimulationError(f"unreadable {name}: {line.strip()}") from None
        raise SimulationError(f"{name} missing after {text!r}")

    def close(self):
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            pass
        self.process.wait(timeout=60)
        self.log.close()


class Part:
    """The simulated reference, read like a part on a tester."""

    def __init__(self, spice, vdd):
        self.spice = spice
        self.vdd = vdd
        self.codes = None
        self.readings = 0
        self.taken = {}

    def drive(self, level, slope, vdd):
        # Alter the sources in place: a reset after alterparam re-reads the
        # whole kit and took most of the bench's time.
        bits = {name: (level >> (5 - index)) & 1 for index, name in enumerate(LEVEL_BITS)}
        bits.update({name: (slope >> (3 - index)) & 1 for index, name in enumerate(SLOPE_BITS)})
        lines = [f"alter vdd dc={vdd}"]
        lines += [f"alter v{name} dc={vdd * value}" for name, value in bits.items()]
        self.spice.command("\n".join(lines))
        self.codes, self.vdd = (level, slope), vdd

    def set_codes(self, level, slope):
        if (level, slope) != self.codes:
            self.drive(level, slope, self.vdd)

    def read(self, level, slope, temp):
        # The first point of every dc command starts from gmin stepping, so a
        # lone point at the reading's temperature costs less than a sweep to it
        # and lands on the same solution. A repeated reading is taken once.
        key = (level, slope, temp, self.vdd)
        if key not in self.taken:
            self.set_codes(level, slope)
            text = f"dc temp {temp} {temp} 1\nlet reading = v(vref)\necho \"reading = $&reading\""
            self.taken[key] = self.spice.value(text, "reading")
            self.readings += 1
        return self.taken[key]

    def at_supply(self, level, slope, vdd, temp=procedure.T_ROOM):
        """Read at `temp` with the supply at `vdd`, the code pins following it."""
        self.drive(level, slope, vdd)
        return self.read(level, slope, temp)

    def half_sweep(self, start, stop, step):
        lines = self.spice.command(f"dc temp {start} {stop} {step}\nprint v(vref)")
        temps, volts = [], []
        for line in lines:
            fields = line.split()
            if len(fields) == 3 and fields[0].isdigit():
                temps.append(float(fields[1]))
                volts.append(float(fields[2]))
        expected = int(round((stop - start) / step)) + 1
        if len(temps) != expected:
            raise SimulationError(f"sweep gave {len(temps)} points, {expected} expected")
        return temps, volts

    def sweep(self, level, slope):
        # sweep outward from 27 C, so that continuation can help where it works
        self.set_codes(level, slope)
        cold_temps, cold_volts = self.half_sweep(25, SWEEP_START, -SWEEP_STEP)
        hot_temps, hot_volts = self.half_sweep(30, SWEEP_STOP, SWEEP_STEP)
        return cold_temps[::-1] + hot_temps, cold_volts[::-1] + hot_volts


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--characterise", action="store_true",
                        help="sweep every slope code at level 32 and print the best-box chord S*")
    parser.add_argument("--sweep-samples", action="store_true",
                        help="sweep the trimmed output over temperature on mismatch samples too")
    args = parser.parse_args()

    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    folder, vdd = os.environ.get("SIGNOFF_DIR"), os.environ.get("SIGNOFF_VDD")
    if not header or not netlist or not folder or not vdd:
        raise SystemExit("error: SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR and SIGNOFF_VDD must be set")
    deck = os.path.join(folder, "trim.sp")
    with open(deck, "w") as handle:
        handle.write(deck_text(header, netlist))

    spice = Ngspice(deck, folder)
    try:
        part = Part(spice, float(vdd))
        if args.characterise:
            print("characterising every slope code at level 32", file=sys.stderr)
            curves = []
            for slope in range(procedure.SLOPE_MAX + 1):
                temps, volts = part.sweep(procedure.LEVEL_NOMINAL, slope)
                curves.append(volts)
                print(f"slope {slope}: box {procedure.box_tc_ppm(temps, volts):.1f} ppm/C", file=sys.stderr)
            chord, best, tc = procedure.best_box_chord(temps, curves, list(range(16)))
            print(f"chord_target_v = {chord:.6e}")
            print(f"best_slope = {best}")
            print(f"best_tc_ppm = {tc:.3f}")
            return

        print("trimming", file=sys.stderr)
        level, slope = procedure.run_trim(part.read)
        room = part.read(level, slope, procedure.T_ROOM)
        print(f"vout_err_pct = {abs(room / procedure.TARGET_V - 1) * 100:.4f}")
        print(f"level_code = {level}")
        print(f"slope_code = {slope}")
        print(f"code_margin = {min(level, procedure.LEVEL_MAX - level, slope, procedure.SLOPE_MAX - slope)}")
        print(f"vref_27_v = {room:.6f}")
        untrimmed = part.read(procedure.LEVEL_NOMINAL, procedure.SLOPE_NOMINAL, procedure.T_ROOM)
        print(f"vref_untrimmed_v = {untrimmed:.6f}")
        print(f"vref_untrimmed_mv = {untrimmed * 1e3:.4f}")

        # The drift rows are judged on the nominal part. A mismatch sample
        # sweeps only when asked, because the sweep is most of a run's time.
        whole = not os.environ.get("SIGNOFF_SEED") or args.sweep_samples
        if whole:
            print("sweeping the trimmed part over temperature", file=sys.stderr)
            temps, volts = part.sweep(level, slope)
            print(f"tc_ppm = {procedure.box_tc_ppm(temps, volts):.3f}")

        # move the trimmed part across the supply range at 27 C
        low = part.at_supply(level, slope, SUPPLY_LOW)
        high = part.at_supply(level, slope, SUPPLY_HIGH)
        print(f"supply_dv_pct = {abs(high - low) / procedure.TARGET_V * 100:.4f}")

        # and at both temperature ends, on the nominal part only as for the sweep
        if whole:
            for name, temp in SUPPLY_TEMPS.items():
                low = part.at_supply(level, slope, SUPPLY_LOW, temp)
                high = part.at_supply(level, slope, SUPPLY_HIGH, temp)
                print(f"supply_dv_{name}_pct = {abs(high - low) / procedure.TARGET_V * 100:.4f}")
        print(f"readings = {part.readings}")
    finally:
        spice.close()


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, procedure.ReadingError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
