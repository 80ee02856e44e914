"""Box temperature coefficient after the one-point trim."""

import sys
from pathlib import Path

import numpy as np

from algebraicref import measure, model, tester
from algebraicref.benches import deck

SWEEP = "dc temp -20 85 2.5"
PROBES = {"unit_a": "i(vforce)", "vref": "v(vref)"}


def step_params(step):
    params = deck.code_bits(step.code)
    params.update(s1=(step.tsel >> 1) & 1, s0=step.tsel & 1, rforce=1 if step.forced else 1e12)
    return params


def readings_deck(run_dir, env):
    header = deck.header_at(env["SIGNOFF_HEADER"], tester.TESTER_VDD, tester.TESTER_TEMP_C,
                            run_dir / "header_27.spice")
    first = tester.SEQUENCE[0]
    lines = ["tc readings at 27 C and 1.8 V"]
    lines += deck.top_lines(header, env["SIGNOFF_NETLIST"], first.code, tsel=first.tsel,
                            force_ohm=step_params(first)["rforce"])
    lines += [".control", "set num_threads=1", "op"]
    present = step_params(first)
    for step in tester.SEQUENCE:
        params = step_params(step)
        changed = {name: value for name, value in params.items() if present[name] != value}
        if changed:
            lines += [f"alterparam {name}={value}" for name, value in changed.items()]
            lines += ["reset", "op"]
        present = params
        probe = PROBES.get(step.reading, "v(tpin)")
        lines += [f"let {step.reading}_read = {probe}", f'echo "{step.reading} = $&{step.reading}_read"']
    lines += [".endc", ".end"]
    path = run_dir / "readings.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


def sweep_deck(run_dir, env, code, name="sweep", analysis=SWEEP):
    lines = [f"tc sweep at code {code}"]
    lines += deck.top_lines(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], code)
    lines += [
        ".control",
        "set num_threads=1",
        analysis,
        f"wrdata {name}.txt v(vref) v(xdut.vn) v(xdut.vp) v(xdut.vc)",
        ".endc",
        ".end",
    ]
    path = run_dir / f"{name}.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


def take_readings(run_dir, env):
    path = readings_deck(run_dir, env)
    values = deck.figures(deck.run_ngspice(path, run_dir / "readings.log"))
    try:
        return tester.Readings(unit_a=values["unit_a"], vn=values["vn"], vref=values["vref"],
                               vp_low=values["vp_low"], vp_high=values["vp_high"])
    except KeyError as missing:
        raise RuntimeError(f"readings deck printed no {missing}") from None


def sweep(run_dir, env, code, name="sweep", analysis=SWEEP):
    path = sweep_deck(run_dir, env, code, name, analysis)
    deck.run_ngspice(path, run_dir / f"{name}.log")
    temps, (vref, vn, vp, vc) = measure.read_wrdata(run_dir / f"{name}.txt")
    return temps, vref, vn, vp, vc


def main():
    env = deck.environment()
    run_dir = Path(env["SIGNOFF_DIR"])
    readings = take_readings(run_dir, env)
    code = model.pick_code(readings)
    temps, vref, vn, vp, vc = sweep(run_dir, env, code)
    print(f"code = {code}")
    print(f"unit_ua = {readings.unit_a * 1e6:.4f}")
    print(f"vref27 = {float(np.interp(27.0, temps, vref)):.5f}")
    print(f"tc_ppm = {measure.box_tc_ppm(temps, vref):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
