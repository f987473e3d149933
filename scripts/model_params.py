#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# model_params.py   block runs and fits for the real-number model
# ---------------------------------------------------------------------------
"""Runs the decks of benches/model/ on the corner that the sign-off sets up
($SIGNOFF_HEADER, $SIGNOFF_NETLIST, $SIGNOFF_DIR) and writes the model's
parameters in SI units, one `name value` line each."""

import argparse
import os
import re
import resource
import subprocess
import sys

import numpy as np

import model_fits as fits

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECKS = os.path.join(ROOT, "benches", "model")
KIT_OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")
GUARD = os.path.join(ROOT, "build", "step_guard.osdi")

PERIOD = 5e-6
MARGIN = 2e-9
EDGE_LIMIT = 1e-6
STEP_START = 100e-9
STEP_RISE = 1e-9
DELAY_CODE = 12
CHOP_LEVELS = [-25e-3, -20e-3, -15e-3, -10e-3, -5e-3, 0.0, 5e-3, 10e-3, 15e-3, 20e-3, 25e-3]
CHOP_START = 20e-6
CHOP_HOLD = 20e-6
CHOP_PATH = 0.3e-9

ALL = (["gain", "k2", "k3", "amp_wn", "amp_zeta", "amp_wz", "amp_tau", "tau_shaper", "tau_cal", "pilot_area",
        "tau_normal", "natural_area", "tau_out", "tau_avg1", "tau_avg2", "comp_offset", "comp_noise"]
       + ["delay_%02d" % code for code in range(32)])
THD = ["gain", "k2", "k3", "amp_wn", "amp_zeta", "amp_wz", "amp_tau", "tau_shaper", "tau_normal", "tau_out",
       "delay_%02d" % DELAY_CODE]

ERROR_LINE = re.compile(r"error|timestep too small|fatal|aborted|cannot|not found", re.IGNORECASE)
PLACEHOLDER = re.compile(r"^\*@(include|param|csparam)\s+(\S+)\s*$")


class RunError(Exception):
    pass


# ---------------------------------------------------------------------------
# decks and ngspice
# ---------------------------------------------------------------------------
class Runner:
    def __init__(self):
        names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP")
        missing = [name for name in names if not os.environ.get(name)]
        if missing:
            raise RunError("not started by the sign-off: %s unset" % ", ".join(missing))
        self.header = os.path.abspath(os.environ["SIGNOFF_HEADER"])
        self.netlist = os.path.abspath(os.environ["SIGNOFF_NETLIST"])
        self.folder = os.path.abspath(os.environ["SIGNOFF_DIR"])
        self.corner = os.environ.get("SIGNOFF_CORNER", "unnamed")
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.temperature = float(os.environ["SIGNOFF_TEMP"])
        for path in (self.header, self.netlist, self.folder):
            if not os.path.exists(path):
                raise RunError("%s does not exist" % path)
        self.cpu = {}
        self.write_spiceinit()

    def write_spiceinit(self):
        kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
        models = [os.path.join(kit, name) for name in KIT_OSDI] + [GUARD]
        for model in models:
            if not os.path.isfile(model):
                raise RunError("no compiled model at %s (make netlists builds the step guard)" % model)
        lines = ["set num_threads=1", "set ng_nomodcheck"] + ["osdi %s" % model for model in models]
        with open(os.path.join(self.folder, ".spiceinit"), "w") as handle:
            handle.write("\n".join(lines) + "\n")

    def path(self, name):
        return os.path.join(self.folder, name)

    def prepare(self, name, settings):
        unused = dict(settings)
        lines = []
        with open(os.path.join(DECKS, name + ".sp")) as handle:
            for line in handle.read().splitlines():
                match = PLACEHOLDER.match(line)
                if not match:
                    lines.append(line)
                    continue
                kind, key = match.groups()
                if kind == "include":
                    target = {"header": self.header, "netlist": self.netlist}.get(key, os.path.join(ROOT, key))
                    if not os.path.isfile(target):
                        raise RunError("%s.sp includes %s, which does not exist" % (name, target))
                    lines.append('.include "%s"' % target)
                else:
                    if key not in unused:
                        raise RunError("%s.sp needs a value for %s" % (name, key))
                    lines.append(".%s %s = %s" % (kind, key, unused.pop(key)))
        if unused:
            raise RunError("%s.sp has no place for %s" % (name, ", ".join(sorted(unused))))
        deck = self.path(name + ".sp")
        with open(deck, "w") as handle:
            handle.write("\n".join(lines) + "\n")
        return deck

    def run(self, name, settings=None):
        deck = self.prepare(name, settings or {})
        log = self.path(name + ".log")
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        with open(log, "w") as handle:
            result = subprocess.run(["ngspice", "-b", os.path.basename(deck)], cwd=self.folder,
                                    stdout=handle, stderr=subprocess.STDOUT)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        self.cpu[name] = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
        print("run %s: %.1f s of CPU" % (name, self.cpu[name]))
        with open(log) as handle:
            text = handle.read()
        if result.returncode != 0:
            raise RunError("ngspice ended %s.sp with status %d (see %s)" % (name, result.returncode, log))
        for line in text.splitlines():
            if ERROR_LINE.search(line):
                raise RunError("%s.sp: %s (see %s)" % (name, line.strip(), log))
        return text

    def table(self, name, columns):
        return fits.read_table(self.path(name), columns)


def check(condition, text):
    if not condition:
        raise RunError(text)


# ---------------------------------------------------------------------------
# blocks
# ---------------------------------------------------------------------------
def amplifier(runner, params, figures):
    runner.run("amp")
    fits_by_step = []
    for name in ("amp_dc_fine.txt", "amp_dc_coarse.txt"):
        table = runner.table(name, ["v(outp,outn)"])
        sweep, output = table["scale"], table["v(outp,outn)"]
        check(sweep[0] <= -40e-3 * 0.999 and sweep[-1] >= 40e-3 * 0.999, "%s does not span +-40 mV" % name)
        fits_by_step.append((sweep, output, fits.fit_polynomial(sweep, output, 30e-3)))
    sweep, output, fine = fits_by_step[0]
    coarse = fits_by_step[1][2]
    params["gain"] = fits.slope_at_zero(sweep, output, 5e-3)
    params["k2"] = fine["k2"]
    params["k3"] = fine["k3"]
    figures["k3_dc"] = fine["k3"]
    check(abs(fine["gain"] / params["gain"] - 1) < 1e-3, "the polynomial's gain departs from the slope at zero")

    table = runner.table("amp_step.txt", ["v(outp,outn)"])
    second = fits.fit_second_order_step(table["time"], table["v(outp,outn)"], STEP_START, STEP_RISE, 1.5e-6)
    check(second["misfit"] < 0.03, "the second-order fit misses the amplifier step by %.1f%%" % (100 * second["misfit"]))

    # the Miller stage leaves a pole-zero doublet that a second-order fit
    # smears over the spike, about 0.7 ns of its median
    step = fits.fit_amplifier_step(table["time"], table["v(outp,outn)"], STEP_START, STEP_RISE, 1.5e-6, second)
    check(step["misfit"] < 0.005, "the amplifier fit misses its step by %.2f%%" % (100 * step["misfit"]))
    check(abs(step["amplitude"] / (params["gain"] * 1e-3) - 1) < 0.02, "the step and the DC gain disagree")
    params["amp_wn"] = step["wn"]
    params["amp_zeta"] = step["zeta"]
    params["amp_wz"] = step["wz"]
    params["amp_tau"] = step["tau"]

    figures["gain"] = params["gain"]
    figures["k3_spread_pct"] = 100 * abs(coarse["k3"] / fine["k3"] - 1)
    figures["amp_fn_mhz"] = step["wn"] / (2 * np.pi) / 1e6
    figures["amp_zeta"] = step["zeta"]
    figures["amp_fz_mhz"] = step["wz"] / (2 * np.pi) / 1e6
    figures["amp_tau_ns"] = step["tau"] * 1e9
    figures["amp_misfit_pct"] = 100 * step["misfit"]


def passive(runner, params, figures, full):
    runner.run("passive")
    table = runner.table("passive_step.txt", ["v(sp,sn)", "v(outp,outn)"])
    shaper = fits.fit_two_exponential_step(table["time"], table["v(sp,sn)"], STEP_START, STEP_RISE, 12e-6)
    check(shaper["misfit"] < 0.01, "the shaper step fit misses by %.2f%%" % (100 * shaper["misfit"]))
    output = fits.fit_cascade_step(table["time"], table["v(outp,outn)"], STEP_START, STEP_RISE, 12e-6, shaper["tau"])
    check(output["misfit"] < 0.01, "the output low-pass fit misses by %.2f%%" % (100 * output["misfit"]))
    params["tau_shaper"] = shaper["tau"]
    params["tau_out"] = output["tau"]
    figures["tau_shaper_ns"] = shaper["tau"] * 1e9
    figures["shaper_fast_share"] = shaper["share"]
    figures["tau_out_us"] = output["tau"] * 1e6
    if not full:
        return

    # The model steps the averager once per half period, so it holds its
    # response up to the chopping frequency and no higher. Above that the
    # drawn averager's few fF between its halves add zeros near 6 MHz.
    table = runner.table("passive_ac.txt", ["v(outp,outn)", "v(vap,van)"])
    averager = fits.fit_two_poles(table["scale"], table["v(vap,van)"] / table["v(outp,outn)"], highest=1 / PERIOD)
    check(averager["misfit"] < 0.01, "the averager's two-pole fit misses by %.2f%%" % (100 * averager["misfit"]))
    params["tau_avg1"] = averager["tau1"]
    params["tau_avg2"] = averager["tau2"]
    figures["tau_avg1_us"] = averager["tau1"] * 1e6
    figures["tau_avg2_us"] = averager["tau2"] * 1e6

    resistor = runner.table("rppd_noise.txt", ["onoise_spectrum"])
    ratio = np.mean(resistor["onoise_spectrum"]) / fits.thermal_density(10e3, runner.temperature)
    check(0.5 < ratio < 2, "the 10 kOhm rppd makes %.2f times its thermal noise" % ratio)

    table = runner.table("preamp_noise.txt", ["onoise_spectrum", "inoise_spectrum"])
    frequency = table["scale"]
    low = frequency <= 10e3
    check(np.any(low), "the preamplifier noise run starts above 10 kHz")
    gain = float(np.mean(table["onoise_spectrum"][low] / table["inoise_spectrum"][low]))
    params["comp_noise"] = fits.sampled_noise(frequency, table["onoise_spectrum"], gain, PERIOD / 2)
    figures["comp_noise_uv"] = params["comp_noise"] * 1e6


def half_period(time, phase, level, after=0.0):
    """Rising edge of M after the given time and the length of the window up
    to just before its falling edge."""
    rising = fits.first_edge(time, phase, level, 1, after)
    falling = fits.first_edge(time, phase, level, -1, rising)
    return rising, falling - MARGIN - rising


def modulator(runner, params, figures, full):
    runner.run("modulator", {"with_cal": 1 if full else 0})
    level = runner.vdd / 2
    table = runner.table("modulator_normal.txt", ["v(m)", "v(ap,an)"])
    time, phase, input_difference = table["time"], table["v(m)"], table["v(ap,an)"]
    quiet, quiet_length = half_period(time, phase, level)
    signal_edge, signal_length = half_period(time, phase, level, quiet + quiet_length)
    length = min(quiet_length, signal_length)
    check(abs(length - PERIOD / 2) < 20e-9, "M is not high for half a period")
    natural = fits.kick(time, input_difference, quiet, length)
    settling = fits.step_settling(time, input_difference, signal_edge, quiet, length)
    check(15e-3 < abs(settling["step"]) < 25e-3, "the 10 mV bridge signal steps the input by %g V" % settling["step"])
    params["tau_normal"] = settling["tau"]
    figures["tau_normal_ns"] = settling["tau"] * 1e9
    if not full:
        return
    params["natural_area"] = natural["area"]
    figures["natural_area_mv_ns"] = natural["area"] * 1e12

    table = runner.table("modulator_cal.txt", ["v(m)", "v(ap,an)"])
    edge, length = half_period(table["time"], table["v(m)"], level)
    pilot = fits.kick(table["time"], table["v(ap,an)"], edge, length)
    params["pilot_area"] = pilot["area"]
    params["tau_cal"] = pilot["tau"]
    figures["pilot_area_mv_ns"] = pilot["area"] * 1e12
    figures["tau_cal_ns"] = pilot["tau"] * 1e9


def chopped(runner, params, figures):
    """Cubic term of the demodulated shaper output against the bridge signal,
    from DC levels chopped as in normal mode. The amplifier takes a step of
    twice the signal at every chopping edge, and its settling from such steps
    is less linear than its DC transfer."""
    runner.run("chop", {"ddem": "%.4e" % (params["delay_%02d" % DELAY_CODE] + CHOP_PATH)})
    table = runner.table("chop.txt", ["v(m)", "v(d)", "v(sp,sn)"])
    time, phase, demodulator = table["time"], table["v(m)"], table["v(d)"]
    level = runner.vdd / 2
    rising = fits.first_edge(time, phase, level, 1, 0.0)
    lag = fits.first_edge(time, demodulator, level, 1, rising) - rising
    check(abs(lag - params["delay_%02d" % DELAY_CODE]) < 2e-9,
          "the demodulator lags by %.1f ns, the code by %.1f ns" % (lag * 1e9, params["delay_%02d" % DELAY_CODE] * 1e9))
    # the last whole demodulated period of each level's hold
    outputs = []
    for index in range(len(CHOP_LEVELS)):
        end = CHOP_START + (index + 1) * CHOP_HOLD
        edge = rising + PERIOD * np.floor((end - PERIOD - lag - MARGIN - rising) / PERIOD)
        outputs.append(fits.demodulated_mean(time, table["v(sp,sn)"], edge + lag, PERIOD))
    fit = fits.fit_polynomial(np.array(CHOP_LEVELS), np.array(outputs), max(CHOP_LEVELS))
    params["k3"] = fit["k3"]
    figures["k3_chopped"] = fit["k3"]
    figures["chop_gain"] = fit["gain"]
    figures["chop_fit_rms_uv"] = fit["rms"] * 1e6


def comparator(runner, params, figures):
    text = runner.run("comparator")
    trials = re.findall(r"^comparator trial (\S+) uV decision (\S+) V$", text, re.MULTILINE)
    result = re.findall(r"^comparator result offset (\S+) uV interval (\S+) uV failed (\S+)$", text, re.MULTILINE)
    check(len(trials) == 13 and len(result) == 1, "the comparator search did not finish")
    offset, interval, failed = (float(value) for value in result[0])
    check(failed == 0, "the comparator did not decide cleanly at every trial")
    check(0 < interval <= 0.2, "the comparator search ended on a %g uV interval" % interval)
    params["comp_offset"] = offset * 1e-6
    figures["comp_offset_uv"] = offset


def delays(runner, params, figures, full):
    runner.run("delay_chain", {"code": DELAY_CODE})
    level = runner.vdd / 2
    table = runner.table("delay_chain.txt", ["v(m)", "v(d)"])
    chain = fits.edge_delays(table["time"], table["v(m)"], table["v(d)"], level, EDGE_LIMIT)
    check(sorted(direction for _, direction, _ in chain) == [-1, 1], "the chain run holds no single pair of edges")
    by_direction = {direction: delay for _, direction, delay in chain}
    middle = (by_direction[1] + by_direction[-1]) / 2
    params["delay_%02d" % DELAY_CODE] = middle
    figures["delay_%02d_ns" % DELAY_CODE] = middle * 1e9
    figures["delay_rise_fall_ns"] = (by_direction[1] - by_direction[-1]) * 1e9
    if not full:
        return

    runner.run("delay_line")
    bits = ["v(c%d)" % bit for bit in range(5)]
    table = runner.table("delay_line.txt", ["v(in)", "v(out)"] + bits)
    line = {}
    for moment, direction, delay in fits.edge_delays(table["time"], table["v(in)"], table["v(out)"], level, EDGE_LIMIT):
        code = 0
        for bit, name in enumerate(bits):
            value = np.interp(moment, table["time"], table[name]) / runner.vdd
            check(value < 0.1 or value > 0.9, "code bit %d is between levels at %g s" % (bit, moment))
            code += int(value > 0.5) << bit
        check((code, direction) not in line, "code %d met twice on the same edge" % code)
        line[(code, direction)] = delay
    check(len(line) == 33 and (DELAY_CODE, 1) in line and (DELAY_CODE, -1) in line,
          "the line run did not meet every code, and code %d on both edges" % DELAY_CODE)

    # The line run has each code on one edge; the chain run gives the rest of
    # the path, which does not depend on the code.
    values = []
    for code in range(32):
        measured = [(direction, delay) for (other, direction), delay in line.items() if other == code]
        direction, delay = measured[0]
        params["delay_%02d" % code] = middle + delay - line[(DELAY_CODE, direction)]
        values.append(params["delay_%02d" % code])
    figures["delay_00_ns"] = values[0] * 1e9
    figures["delay_31_ns"] = values[-1] * 1e9
    figures["delay_step_min_ns"] = min(np.diff(values)) * 1e9
    figures["line_rise_fall_ns"] = (line[(DELAY_CODE, 1)] - line[(DELAY_CODE, -1)]) * 1e9


def spike(runner, params, figures):
    """Diagnostic only: the shaper's spike in CAL with the whole clock path,
    beside the median of the fitted cascade."""
    runner.run("spike", {"code": DELAY_CODE})
    table = runner.table("spike.txt", ["v(m)", "v(sp,sn)"])
    time, phase = table["time"], table["v(m)"]
    moments, directions = fits.crossings(time, phase, runner.vdd / 2)
    complete = [moment for moment, direction in zip(moments, directions) if direction > 0 and moment < moments[-1]]
    check(len(complete) >= 3, "the spike run holds fewer than three periods")
    edge, length = half_period(time, phase, runner.vdd / 2, complete[-1] - MARGIN)
    figures["spike_median_ns"] = fits.median_time(time, table["v(sp,sn)"], edge, length, subtract_final=False) * 1e9
    figures["cascade_median_ns"] = fits.cascade_median(params["tau_cal"], params["amp_wn"], params["amp_zeta"],
                                                       params["tau_shaper"], 1 / params["amp_wz"],
                                                       params["amp_tau"]) * 1e9


# ---------------------------------------------------------------------------
# output
# ---------------------------------------------------------------------------
def commit():
    try:
        head = subprocess.run(["git", "-C", ROOT, "rev-parse", "--short", "HEAD"], capture_output=True, text=True, check=True)
        status = subprocess.run(["git", "-C", ROOT, "status", "--porcelain", "--untracked-files=no"],
                                capture_output=True, text=True, check=True)
    except (OSError, subprocess.CalledProcessError):
        return "of no known commit"
    return "of commit %s%s" % (head.stdout.strip(), " with local changes" if status.stdout.strip() else "")


def write_params(path, names, params, runner, blocks):
    missing = [name for name in names if name not in params or not np.isfinite(params[name])]
    if missing:
        raise RunError("no value for %s" % ", ".join(missing))
    with open(path, "w") as handle:
        bench = os.path.basename(os.path.dirname(runner.folder))
        handle.write("# written by scripts/model_params.py --blocks %s in bench %s at corner %s, project %s\n"
                     % (blocks, bench, runner.corner, commit()))
        for name in names:
            handle.write("%-13s %.6e\n" % (name, params[name]))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="model.params", help="parameter file, relative to SIGNOFF_DIR")
    parser.add_argument("--blocks", choices=("all", "thd", "spike"), default="all",
                        help="thd: the few parameters of the THD run; spike: the diagnostic median run")
    arguments = parser.parse_args()

    try:
        runner = Runner()
        params, figures = {}, {}
        full = arguments.blocks != "thd"
        amplifier(runner, params, figures)
        passive(runner, params, figures, full)
        modulator(runner, params, figures, full)
        if arguments.blocks == "spike":
            spike(runner, params, figures)
        else:
            if full:
                comparator(runner, params, figures)
            delays(runner, params, figures, full)
            chopped(runner, params, figures)
            write_params(os.path.join(runner.folder, arguments.out), ALL if full else THD, params, runner, arguments.blocks)
    except (RunError, fits.FitError, OSError, ValueError) as problem:
        print("model_params: %s" % problem, file=sys.stderr)
        return 1

    print("cpu of all runs: %.1f s" % sum(runner.cpu.values()))
    for name, value in figures.items():
        print("%s = %.6g" % (name, value))
    return 0


if __name__ == "__main__":
    sys.exit(main())
