"""turtle-tick model bench: fits model/turtle_tick_model.sv at one corner from block runs, then
compares the model with the whole circuit as transistors at a point that the fit does not use.

signoff runs it as a command bench (cells bias, core, vco, nov) once a corner, in $SIGNOFF_DIR,
with the corner's header ($SIGNOFF_HEADER) and cells ($SIGNOFF_NETLIST):
  1. fit runs, benches/model_fit.sp: core and bias locked to the bench clock. At the corner's
     temperature: codes 4, 8 and 12 at the corner's supply, and code 8 at 1.62 and 1.98 V. At
     the other two of 0, 27 and 70 C: code 8 at the corner's supply.
  2. the start-up run, benches/model_start.sp: the analog top from en at code 8 (100 us).
  3. the parameters (fit below): r(code) through codes 4, 8 and 12; kv from 1.62 and 1.98 V;
     a1 and a2 through the three temperatures; f_corner at code 8, 1.8 V and 27 C from those;
     t_first and t_ok from the start-up run.
  4. the model with those parameters and tick_ctrl's RTL in Icarus (benches/model_tb.sv), and
  5. the whole circuit (benches/model_top.sp: the analog blocks as transistors; tick_ctrl's kit
     cells in Icarus on its clk, run and bias_ok, benches/logicreplay.py), which runs beside the
     block runs (two ngspice runs at a time, each in a folder of its own), both at code 11 (a
     code the fit skips) at the corner's supply and temperature, en at 10 us. Both are measured
     alike: the frequency over clk cycles 50 to 70 from en, clk's first edge, ready's rise (in us
     and in clk cycles) and clk_out's first edge.
Prints "name = value" lines, freq_err_pct first among them; exits non-zero when a run fails or a
figure is missing or unreadable.
"""

import math
import os
import re
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import clockmeas as cm  # noqa: E402
import logicreplay  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FIT_TEMPS = (0.0, 27.0, 70.0)    # the temperature fit's points, with the corner's own
FIT_CODES = (4, 8, 12)           # model_fit.sp's codes
FIT_SUPPLIES = (1.62, 1.98)      # model_fit.sp's supply steps at code 8
POINT_CODE = 11                  # the comparison's code, which the fit skips
EN_US = 10.0                     # en's rise in model_start.sp, model_top.sp and model_tb.sv
TOP_STOP = 1.0e-3                # s, model_top.sp's end: cycle 71 from en needs 0.91 ms at ss_cold
WINDOW = (50, 70)                # clk cycles from en over which the frequency is taken
FULL = (0.8e-3, 1.25e-3, 2.4e-3)   # model_fit.sp's t48, t8end, tstop with every code and supply
SHORT = (0.0, 0.7e-3, 0.7e-3)      # the same with code 8 alone


class ModelError(Exception):
    pass


# ---------------------------------------------------------------- the model's equations and fit

def model_khz(p, code, vdd, temp):
    """The model's frequency, as model/turtle_tick_model.sv computes it."""
    dc, dt = code - 8.0, temp - 27.0
    return (p["f_corner_khz"] * (1 + p["s1"] * dc + p["s2"] * dc * dc) * (1 + p["kv"] * (vdd - 1.8))
            * (1 + p["a1"] * dt + p["a2"] * dt * dt))


def fit(codes, supplies, temps, vdd):
    """The model's frequency parameters from the block runs.

    codes: {4: f, 8: f, 12: f} at the corner's supply and temperature; supplies: {1.62: f,
    1.98: f} at code 8; temps: {T: f} at code 8 and the corner's supply, at least three
    temperatures; vdd: the corner's supply. Frequencies in kHz.
    """
    for name, points, wanted in (("code", codes, FIT_CODES), ("supply", supplies, FIT_SUPPLIES)):
        if sorted(points) != sorted(wanted):
            raise ModelError(f"the fit wants {name}s {wanted}, has {sorted(points)}")
    if len(temps) < 3:
        raise ModelError(f"the fit wants three temperatures, has {sorted(temps)}")
    values = [*codes.values(), *supplies.values(), *temps.values()]
    if not all(math.isfinite(v) and v > 0 for v in values):
        raise ModelError(f"a fit frequency is not a positive number: {values}")
    f4, f8, f12 = codes[4], codes[8], codes[12]
    # r(code) = 1 + s1*(code - 8) + s2*(code - 8)^2 through codes 4, 8 and 12
    s1 = (f12 - f4) / (8 * f8)
    s2 = (f12 + f4 - 2 * f8) / (32 * f8)
    # (1 + kv*(1.98 - 1.8)) / (1 + kv*(1.62 - 1.8)) = f(1.98) / f(1.62)
    ratio = supplies[1.98] / supplies[1.62]
    kv = (ratio - 1) / (0.18 * (ratio + 1))
    # f(T) = f27 * (1 + a1*(T - 27) + a2*(T - 27)^2), least squares (exact through three)
    dt = np.array(sorted(temps)) - 27.0
    b2, b1, b0 = np.polyfit(dt, [temps[t] for t in sorted(temps)], 2)
    return {
        "f_corner_khz": float(b0 / (1 + kv * (vdd - 1.8))),
        "s1": float(s1), "s2": float(s2), "kv": float(kv),
        "a1": float(b1 / b0), "a2": float(b2 / b0),
    }


# ---------------------------------------------------------------- measurements on clock events

def clock_figures(t_en, clk, window=WINDOW):
    """Frequency over clk cycles window[0] to window[1] from en, and clk's first edge from en.

    clk holds rising-edge times (s); cycle 0 is clk's first rising edge after en.
    """
    clk = np.asarray(clk, dtype=float)
    clk = clk[clk > t_en]
    first, last = window
    if len(clk) <= last:
        raise ModelError(f"{len(clk)} clk rising edges after en, {last + 1} wanted")
    return {"freq_khz": (last - first) / (clk[last] - clk[first]) / 1e3, "first_edge_us": (clk[0] - t_en) * 1e6}


def logic_figures(t_en, clk, ready, clk_out):
    """ready's rise from en (us, and in clk cycles) and clk_out's first edge in clk cycles, counted
    as in clock_figures (benches/clockmeas.py's start_cycles)."""
    ready_cycle, out_cycle, ready_s = cm.start_cycles(clk, t_en, ready, clk_out)
    return {"ready_us": ready_s * 1e6, "ready_cycles": ready_cycle, "clk_out_first_cycle": out_cycle}


def transistor_events(data, folder):
    """en's rise and clk's rising edges in model_top.sp's data, and, from tick_ctrl's kit cells
    replayed on its clk, run and bias_ok, clk's rising edges as the logic saw them (logic_clk)
    and the rising edges of ready and clk_out."""
    time, supply = cm.column(data, "time"), cm.column(data, "vdd")
    level = 0.5 * float(np.max(supply))
    events = {name: cm.crossings(time, cm.column(data, name), level, True) for name in ("en", "clk")}
    if len(events["en"]) != 1:
        raise ModelError(f"en rises {len(events['en'])} times, once wanted")
    logic = logicreplay.replay(
        logicreplay.input_events(time, supply, {name: cm.column(data, name) for name in logicreplay.INPUTS}), folder
    )
    return {**events, "logic_clk": logic["clk"], "ready": logic["ready"], "clk_out": logic["clk_out"]}


def icarus_events(text):
    """en's rise and the rising edges of clk, ready and clk_out in model_tb's output (in s)."""
    events = {"en": [], "clk": [], "ready": [], "clk_out": [], "end": []}
    for line in text.splitlines():
        parts = line.split()
        if len(parts) == 2 and parts[0] in events:
            try:
                events[parts[0]].append(float(parts[1]) * 1e-9)
            except ValueError as error:
                raise ModelError(f"model_tb: cannot read '{line}'") from error
    if len(events["en"]) != 1 or len(events["end"]) != 1:
        raise ModelError("model_tb's output lacks en's rise or its end")
    return {name: np.array(times) for name, times in events.items()}


# ---------------------------------------------------------------- running the decks

def read_prints(text, names):
    """The values of ngspice's "name = value" lines for each of names."""
    found = {}
    for name in names:
        values = re.findall(rf"^{name}\s*=\s*(\S+)\s*$", text, re.M)
        if len(values) != 1:
            raise ModelError(f"{len(values)} lines '{name} = value' in the log, one wanted")
        try:
            found[name] = float(values[0])
        except ValueError as error:
            raise ModelError(f"cannot read {name} = {values[0]}") from error
    return found


def kit_cells():
    path = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
    with open(path) as handle:
        text = handle.read()
    return {part.split(None, 1)[0].lower(): ".subckt " + part.split("\n.ends", 1)[0] + "\n.ends\n"
            for part in re.split(r"(?i)\n\.subckt\s", "\n" + text)[1:]}


def inline(path, seen):
    """The lines of path with its .include files inlined (each once), paths from its folder."""
    lines = []
    with open(path) as handle:
        for line in handle:
            match = re.match(r"^\s*\.include\s+[\"']?([^\"'\s]+)", line, re.I)
            if not match:
                lines.append(line.rstrip("\n"))
                continue
            target = os.path.normpath(os.path.join(os.path.dirname(path), match.group(1)))
            if not os.path.isfile(target):
                raise ModelError(f"{path} includes {target}, which is missing")
            if target not in seen:
                seen.add(target)
                lines += inline(target, seen)
    return lines


def drop_subckts(lines, names):
    """lines without the subcircuits named in names (the cells' netlist holds those)."""
    kept, skipping = [], False
    for line in lines:
        words = line.split()
        if words and words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() in names:
            skipping = True
        elif skipping and words and words[0].lower() == ".ends":
            skipping = False
            continue
        if not skipping:
            kept.append(line)
    return kept


def compose(deck, header, cells, temp, extra, kit):
    """A deck to run: the corner's header at temp, the cells, extra lines, then deck's body with
    its includes inlined, the cells' own subcircuits dropped, and the kit cells that it uses."""
    with open(cells) as handle:
        cell_text = handle.read()
    cell_names = {name.lower() for name in re.findall(r"(?im)^\.subckt\s+(\S+)", cell_text)}
    with open(header) as handle:
        head = handle.read().splitlines()
    if sum(1 for line in head if re.match(r"(?i)^\.temp\s", line)) != 1:
        raise ModelError(f"{header} has no single .temp line")
    head = [f".temp {temp:g}" if re.match(r"(?i)^\.temp\s", line) else line for line in head]
    body = [re.sub(r"\$ROOT\b|\$\{ROOT\}", ROOT, line) for line in inline(os.path.join(ROOT, "benches", deck), set())]
    title, body = body[0], drop_subckts(body[1:], cell_names)
    text = "\n".join([title, *head, f".include {cells}", *extra, *body])
    used = sorted({name.lower() for name in re.findall(r"\b(sky130_fd_sc_hd__\w+)", text)})
    defined = {name.lower() for name in re.findall(r"(?im)^\.subckt\s+(\S+)", text)}
    missing = [name for name in used if name not in defined and name not in kit]
    if missing:
        raise ModelError(f"kit cells not in the kit's netlist: {missing}")
    cards = [kit[name] for name in used if name not in defined]
    end = [i for i, line in enumerate(text.splitlines()) if line.strip().lower() == ".end"]
    if not end:
        raise ModelError(f"{deck} has no .end")
    lines = text.splitlines()
    return "\n".join(lines[:end[-1]] + cards + lines[end[-1]:]) + "\n"


def launch(folder, name, text):
    """Starts one deck in a run folder of its own, folder/name; (process, its folder, its log)."""
    own = os.path.join(folder, name)
    os.makedirs(own, exist_ok=True)
    deck, log = os.path.join(own, f"{name}.sp"), os.path.join(own, f"{name}.log")
    with open(deck, "w") as handle:
        handle.write(text)
    with open(log, "w") as handle:
        process = subprocess.Popen(["ngspice", "-b", deck], cwd=own, stdout=handle, stderr=subprocess.STDOUT)
    return process, own, log


def collect(process, own, log):
    """Waits for a deck started by launch; its log's text, or an error for a failed run."""
    code = process.wait()
    with open(log) as handle:
        out = handle.read()
    if code != 0:
        raise ModelError(f"ngspice exited {code}; see {log}")
    errors = [line for line in out.splitlines() if re.match(r"^\s*error", line, re.I)]
    if errors:
        raise ModelError(f"ngspice: {errors[0]}; see {log}")
    return out


def icarus(folder, params, vdd, temp, stop_us):
    kit = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.ref/sky130_fd_sc_hd/verilog")
    sources = [f"{kit}/primitives.v", f"{kit}/sky130_fd_sc_hd.v", os.path.join(ROOT, "rtl/tick_ctrl.sv"),
               os.path.join(ROOT, "model/turtle_tick_model.sv"), os.path.join(ROOT, "benches/model_tb.sv")]
    values = {"F_CORNER_KHZ": params["f_corner_khz"], "S1": params["s1"], "S2": params["s2"],
              "KV": params["kv"], "A1": params["a1"], "A2": params["a2"],
              "T_FIRST_US": params["t_first_us"], "T_OK_US": params["t_ok_us"],
              "CODE": POINT_CODE, "VDD": vdd, "TEMP": temp, "EN_US": EN_US, "STOP_US": stop_us}
    image = os.path.join(folder, "model_tb.vvp")
    command = ["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=", "-s", "model_tb", "-o", image,
               *(f"-Pmodel_tb.{key}={value!r}" for key, value in values.items()), *sources]
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode != 0:
        raise ModelError(f"iverilog: {done.stdout}{done.stderr}")
    done = subprocess.run(["vvp", "-n", image], capture_output=True, text=True)
    with open(os.path.join(folder, "model_tb.log"), "w") as handle:
        handle.write(done.stdout + done.stderr)
    if done.returncode != 0:
        raise ModelError(f"vvp exited {done.returncode}: {done.stderr}")
    return done.stdout


def block_runs(run, folder, vdd, temp):
    """The fit's block runs and the start-up run, one after another; the model's parameters."""
    # 1. fit runs: every code and supply at the corner's temperature, code 8 elsewhere
    def timing(t48, t8end, tstop):
        return [f".param t48 = {t48}", f".csparam t48 = {t48}", f".csparam t8end = {t8end}", f".csparam tstop = {tstop}"]

    log = run("model_fit.sp", "fit", temp, timing(*FULL))
    main_fit = read_prints(log, ["fit_f4_khz", "fit_f8_khz", "fit_f8lo_khz", "fit_f8hi_khz", "fit_f12_khz"])
    temps = {temp: main_fit["fit_f8_khz"]}
    for other in FIT_TEMPS:
        if other not in temps:
            log = run("model_fit.sp", f"fit_{other:g}", other, timing(*SHORT))
            temps[other] = read_prints(log, ["fit_f8_khz"])["fit_f8_khz"]
    codes = {4: main_fit["fit_f4_khz"], 8: main_fit["fit_f8_khz"], 12: main_fit["fit_f12_khz"]}
    supplies = {1.62: main_fit["fit_f8lo_khz"], 1.98: main_fit["fit_f8hi_khz"]}
    params = fit(codes, supplies, temps, vdd)

    # 2. the start-up run: clk's first edge and bias_ok, from en
    run("model_start.sp", "start", temp)
    data = cm.read_wrdata(os.path.join(folder, "start", "start.dat"))
    time, level = cm.column(data, "time"), 0.5 * vdd
    t_en = cm.crossings(time, cm.column(data, "en"), level, True)
    clk = cm.crossings(time, cm.column(data, "clk"), level, True)
    ok = cm.crossings(time, cm.column(data, "bias_ok"), level, True)
    if len(t_en) != 1 or not len(clk[clk > t_en[0]]) or not len(ok[ok > t_en[0]]):
        raise ModelError("the start-up run lacks en's rise, clk's first edge or bias_ok's rise")
    params["t_first_us"] = float(clk[clk > t_en[0]][0] - t_en[0]) * 1e6
    params["t_ok_us"] = float(ok[ok > t_en[0]][0] - t_en[0]) * 1e6

    return params


def main():
    try:
        header, cells, folder = (os.environ[name] for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
        vdd, temp = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError) as error:
        raise ModelError(f"the sign-off environment is missing or unreadable: {error}") from error
    kit = kit_cells()

    def start(deck, name, at, extra=()):
        return launch(folder, name, compose(deck, header, cells, at, extra, kit))

    def run(deck, name, at, extra=()):
        return collect(*start(deck, name, at, extra))

    # the whole circuit at code 11 runs beside the block runs (two runs at a time), as it needs
    # nothing from them: to TOP_STOP, past cycle 71 from en at the slowest corner
    top = start("model_top.sp", "top", temp, [f".csparam tstop = {TOP_STOP}"])
    try:
        params = block_runs(run, folder, vdd, temp)
    except BaseException:
        top[0].kill()
        top[0].wait()
        raise

    # 3. the model (with tick_ctrl's RTL) in Icarus, to the whole circuit's end, and the whole
    # circuit, both at code 11
    expected = model_khz(params, POINT_CODE, vdd, temp)
    events = icarus_events(icarus(folder, params, vdd, temp, TOP_STOP * 1e6))
    model = clock_figures(events["en"][0], events["clk"])
    logic = logic_figures(events["en"][0], events["clk"], events["ready"], events["clk_out"])
    if abs(model["freq_khz"] / expected - 1) > 1e-4:
        raise ModelError(f"Icarus ran the model at {model['freq_khz']} kHz, its equation gives {expected}")
    collect(*top)
    events = transistor_events(cm.read_wrdata(os.path.join(folder, "top", "top.dat")), os.path.join(folder, "top"))
    circuit = clock_figures(events["en"][0], events["clk"])
    circuit_logic = logic_figures(events["en"][0], events["logic_clk"], events["ready"], events["clk_out"])

    error = 100 * (model["freq_khz"] - circuit["freq_khz"]) / circuit["freq_khz"]
    print(f"freq_err_pct = {abs(error):.4f}")
    print(f"freq_signed_err_pct = {error:.4f}")
    print(f"f_model_khz = {model['freq_khz']:.4f}")
    print(f"f_tran_khz = {circuit['freq_khz']:.4f}")
    print(f"f_corner_khz = {params['f_corner_khz']:.4f}")
    print(f"s1_pct = {100 * params['s1']:.4f}")
    print(f"s2_pct = {100 * params['s2']:.5f}")
    print(f"kv_pct_per_v = {100 * params['kv']:.4f}")
    print(f"a1_ppm_per_k = {1e6 * params['a1']:.3f}")
    print(f"a2_ppm_per_k2 = {1e6 * params['a2']:.4f}")
    print(f"t_first_us = {params['t_first_us']:.3f}")
    print(f"t_ok_us = {params['t_ok_us']:.3f}")
    print(f"first_edge_us_model = {model['first_edge_us']:.3f}")
    print(f"first_edge_us_tran = {circuit['first_edge_us']:.3f}")
    for name, figures in (("model", logic), ("tran", circuit_logic)):
        print(f"ready_us_{name} = {figures['ready_us']:.3f}")
        print(f"ready_cycles_{name} = {figures['ready_cycles']}")
        print(f"clk_out_first_cycle_{name} = {figures['clk_out_first_cycle']}")


if __name__ == "__main__":
    try:
        main()
    except (ModelError, cm.MeasureError, OSError) as error:
        print(f"model.py: {error}", file=sys.stderr)
        sys.exit(1)
