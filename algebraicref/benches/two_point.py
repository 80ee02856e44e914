"""Two-point trim against the best code at the worst of three supplies, and the one-point code's shift with supply."""

import resource
import sys
from pathlib import Path

import numpy as np

from algebraicref import measure, model, tester
from algebraicref.benches import deck, tc, trim

SUPPLIES = (1.6, 1.8, 1.98)
INSERTIONS = (f"dc temp {tester.TESTER_TEMP_C:g} {tester.HOT_TEMP_C:g} "
              f"{tester.HOT_TEMP_C - tester.TESTER_TEMP_C:g}")
ENDS_C = (trim.COARSE_C[0], trim.COARSE_C[-1])
ENDS = f"dc temp {ENDS_C[0]:g} {ENDS_C[1]:g} {ENDS_C[1] - ENDS_C[0]:g}"
NORMAL = {"s1": 0, "s0": 0, "rforce": 1e12}


def change_lines(present, wanted):
    changed = {name: value for name, value in wanted.items() if present.get(name) != value}
    if not changed:
        return []
    return [f"alterparam {name}={value}" for name, value in changed.items()] + ["reset"]


def readings_deck(run_dir, env):
    """VREF at each read code at both insertions, then both end points of every code."""
    header = deck.header_at(env["SIGNOFF_HEADER"], tester.TESTER_VDD, float(env["SIGNOFF_TEMP"]),
                            run_dir / "header_1.8.spice")
    first = tester.TWO_POINT_SEQUENCE[0]
    present = tc.step_params(first)
    lines = [f"two-point readings and end points at {tester.TESTER_VDD:g} V"]
    lines += deck.top_lines(header, env["SIGNOFF_NETLIST"], first.code, tsel=first.tsel,
                            force_ohm=present["rforce"])
    lines += [".control", "set num_threads=1"]

    # a point of a dc sweep is solved afresh, as an op at that temperature would be
    for step in tester.TWO_POINT_SEQUENCE:
        wanted = tc.step_params(step)
        lines += change_lines(present, wanted)
        lines += [INSERTIONS, f"wrdata {step.reading}.txt {trim.VECTORS}"]
        present = wanted

    for code in model.CODES:
        wanted = dict(deck.code_bits(code), **NORMAL)
        lines += change_lines(present, wanted)
        lines += [ENDS, f"wrdata ends{code}.txt {trim.VECTORS}"]
        present = wanted
    lines += [".endc", ".end"]
    path = run_dir / "readings_ends.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


def record_name(vdd, code, kind="coarse"):
    return f"{kind}_{vdd:g}_{code}.txt"


def supplies_deck(run_dir, env, pairs, name, kind="coarse"):
    """Records of (supply, code) pairs on the coarse points or on the whole grid."""
    lines = [f"{kind} records at {len(pairs)} supply and code pairs"]
    lines += deck.top_lines(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], 0)
    lines += [".control", "set num_threads=1"]
    for vdd, code in pairs:
        lines += [f"alterparam vdd={vdd:g}"] + trim.code_lines(code)
        record = record_name(vdd, code, kind)
        if kind == "fine":
            lines += [tc.SWEEP, f"wrdata {record} {trim.VECTORS}"]
            continue
        for number, sweep in enumerate(trim.COARSE_SWEEPS):
            if number == 1:
                lines.append("set appendwrite")
            lines += [sweep, f"wrdata {record} {trim.VECTORS}"]
        lines.append("unset appendwrite")
    lines += [".endc", ".end"]
    path = run_dir / f"{name}.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


def two_point_readings(records):
    """TwoPointReadings from the records of the read codes at 27 C and 85 C."""
    cold = tuple(float(record[1][0]) for record in records)
    hot = tuple(float(record[1][1]) for record in records)
    return tester.TwoPointReadings(tester.TWO_POINT_CODES, cold, hot)


def supply_shift_ppm(tcs):
    """TC at the worse of 1.6 V and 1.98 V less that at 1.8 V, from {vdd: TC}."""
    values = [tcs[vdd] for vdd in SUPPLIES]
    if not all(np.isfinite(values)):
        raise ValueError(f"supply TCs must be finite: {tcs}")
    low, nominal, high = values
    return max(low, high) - nominal


def curvature_ppm(record):
    """Curvature of a record on the grid, in ppm/C^2 of VREF at 27 C."""
    return model.curvature_ppm(*trim.on_grid(record[0], record[1]))


class Records:
    """Coarse records of codes at the three supplies, each deck sweeping every pair asked for."""

    def __init__(self, run_dir, env):
        self.run_dir = run_dir
        self.env = env
        self.coarse = {}
        self.ends = {}
        self.agreement = [0.0]
        self.decks = 0

    def run(self, pairs, kind="coarse"):
        self.decks += 1
        path = supplies_deck(self.run_dir, self.env, pairs, f"{kind}{self.decks}", kind)
        deck.run_ngspice(path, path.with_suffix(".log"))
        temps = trim.COARSE_C if kind == "coarse" else trim.GRID_C
        return {pair: trim.read_record(self.run_dir / record_name(*pair, kind), temps) for pair in pairs}

    def sweep(self, codes):
        """{code: box TC at the worst supply} from coarse records at every supply."""
        new = [code for code in codes if (tester.TESTER_VDD, code) not in self.coarse]
        if new:
            self.coarse.update(self.run([(vdd, code) for vdd in SUPPLIES for code in new]))

        # the bounds came from another deck, so its ends must repeat there
        for code in new:
            if code in self.ends:
                difference = trim.agreement_v(self.ends[code], self.coarse[tester.TESTER_VDD, code])
                self.agreement.append(difference)
                if difference > trim.AGREEMENT_V:
                    raise RuntimeError(f"code {code}: end points and coarse record differ by "
                                       f"{difference * 1e6:.3f} uV, so the bound does not hold")
        return {code: max(self.box(vdd, code) for vdd in SUPPLIES) for code in codes}

    def box(self, vdd, code):
        return trim.interpolated_box_tc_ppm(*self.coarse[vdd, code][:2])


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def pick_two_point(run_dir, env, records):
    """The two-point code and the best code, each judged at the worst supply."""
    path = readings_deck(run_dir, env)
    deck.run_ngspice(path, path.with_suffix(".log"))
    read = [trim.read_record(run_dir / f"{step.reading}.txt", (tester.TESTER_TEMP_C, tester.HOT_TEMP_C))
            for step in tester.TWO_POINT_SEQUENCE]
    readings = two_point_readings(read)
    records.ends = {code: trim.read_record(run_dir / f"ends{code}.txt", ENDS_C) for code in model.CODES}
    bounds = [trim.ends_bound_ppm(*records.ends[code][:2]) for code in model.CODES]

    picked = model.pick_code_two_point(readings)
    best, worst = trim.best_code(picked, bounds, records.sweep)
    return readings, picked, best, worst


def report_two_point(readings, picked, best, worst, records):
    nominal = records.coarse[tester.TESTER_VDD, picked]
    print(f"code_two_point = {picked}")
    print(f"best_worst_code = {best}")
    print(f"tp_worst_ppm = {worst[picked]:.2f}")
    print(f"best_worst_ppm = {worst[best]:.2f}")
    print(f"tp_excess_ppm = {worst[picked] - worst[best]:.2f}")
    print(f"codes_swept = {len(worst)}")
    print(f"ends_coarse_uv = {max(records.agreement) * 1e6:.4f}")
    for code, cold, hot in zip(readings.codes, readings.vref_27, readings.vref_85):
        print(f"vref27_code{code} = {cold:.6f}")
        print(f"vref85_code{code} = {hot:.6f}")
    print(f"tp_slope_ppm = {model.two_point_slopes_ppm(readings)[picked]:.2f}")
    print(f"tp_slope_sim_ppm = {trim.slope_ppm(*nominal[:2]):.2f}")
    print(f"tp_curvature_model_ppm = {model.two_point_curvatures_ppm()[picked]:.4f}")
    print(f"tp_curvature_sim_ppm = {curvature_ppm(nominal):.4f}")


def one_point_shift(run_dir, env, records):
    code = model.pick_code(tc.take_readings(run_dir, env))
    records.sweep([code])
    return code, {vdd: records.box(vdd, code) for vdd in SUPPLIES}


def report_shift(code, tcs):
    print(f"code_one_point = {code}")
    print(f"tc18_ppm = {tcs[tester.TESTER_VDD]:.2f}")
    print(f"shift_ppm = {supply_shift_ppm(tcs):.2f}")
    print(f"one_point_worst_ppm = {max(tcs.values()):.2f}")


def interpolation_error(records):
    """Whole-grid sweeps of every recorded pair: largest change of box TC and of any point."""
    pairs = sorted(records.coarse)
    fine = records.run(pairs, "fine")
    error, agreement = 0.0, 0.0
    for pair in pairs:
        whole = measure.box_tc_ppm(*fine[pair][:2])
        error = max(error, abs(records.box(*pair) - whole))
        agreement = max(agreement, trim.agreement_v(records.coarse[pair], fine[pair]))
    if agreement > trim.AGREEMENT_V:
        raise RuntimeError(f"coarse and whole-grid records differ by {agreement * 1e6:.3f} uV")
    return error, agreement, len(pairs)


def main(argv):
    # two_point for the sample runs, shift for the nominal ones, check outside CI
    mode = argv[0] if argv else "two_point"
    if mode not in ("two_point", "shift", "check"):
        raise SystemExit(f"unknown mode {mode}: two_point, shift or check")
    env = deck.environment()
    run_dir = Path(env["SIGNOFF_DIR"])
    records = Records(run_dir, env)

    if mode in ("shift", "check"):
        report_shift(*one_point_shift(run_dir, env, records))
    if mode in ("two_point", "check"):
        report_two_point(*pick_two_point(run_dir, env, records), records)
    if mode == "check":
        error, agreement, count = interpolation_error(records)
        print(f"interpolation_error_ppm = {error:.4f}")
        print(f"coarse_fine_uv = {agreement * 1e6:.4f}")
        print(f"pairs_checked = {count}")
    print(f"cpu time {cpu_seconds():.1f} s (user plus system, with ngspice)")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
