#!/usr/bin/env python3
"""Writes the macro-level sign-off decks from the pin sequences in tools/alym_stimulus.py.

Run from the project root: python3 benches/gen_benches.py [OUTPUT_FOLDER]
"""
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import alym_stimulus as stim  # noqa: E402

PINS_IN = ["rst_n", "ce", "we"] + [f"a{i}" for i in range(4)] + [f"d{i}" for i in range(16)]
PINS_OUT = [f"q{i}" for i in range(16)] + ["ready", "fail", "tap0", "tap1", "tap2"]
MACRO_PORTS = (["clk", "rst_n", "ce", "we"] + [f"a{i}" for i in range(4)] + [f"d{i}" for i in range(16)]
               + [f"q{i}" for i in range(16)] + ["ready", "fail", "tap0", "tap1", "tap2", "vdd", "0"])


def regular_edge(edge, offset="0"):
    return f"{{tck*{edge + 0.5}{signed(offset)}}}"


def signed(offset):
    return offset if offset.startswith("-") else "+" + offset


def pin_levels(ops, total_edges, first_op, data_held=False):
    """Level of every input pin in the interval sampled at each edge.

    D is 0 on reads, or with data_held the last word written, so that D leaves a written word at the
    hold limit after the write in both directions when the inputs move at their limits.
    """
    levels = {pin: [0] * total_edges for pin in PINS_IN}
    written = 0
    for edge in range(total_edges):
        levels["rst_n"][edge] = 0 if edge < stim.RESET_CLOCKS else 1
        if edge < first_op:
            # CE and WE held high through reset and calibration
            levels["ce"][edge] = levels["we"][edge] = 1
            continue
        index = edge - first_op
        if index >= len(ops):
            continue
        kind, row, word = ops[index]
        if kind == "stop" and row is None:
            continue
        levels["ce"][edge] = 0 if kind == "stop" else 1
        levels["we"][edge] = 1 if kind in ("write", "stop") else 0
        for bit in range(4):
            levels[f"a{bit}"][edge] = (row >> bit) & 1
        if kind == "write":
            written = word
        data = word if kind in ("write", "stop") else written if data_held else 0
        for bit in range(16):
            levels[f"d{bit}"][edge] = (data >> bit) & 1
    return levels


def pwl(values, edge_time=regular_edge):
    """Input held from 0.2 ns after edge k-1 until 0.2 ns after edge k."""
    points = [f"0 {{vdd*{values[0]}}}"]
    for edge in range(1, len(values)):
        if values[edge] != values[edge - 1]:
            before = edge_time(edge - 1, f"{stim.INPUT_DELAY_NS}n")
            after = edge_time(edge - 1, f"{stim.INPUT_DELAY_NS + 0.1:.1f}n")
            points.append(f"{before} {{vdd*{values[edge - 1]}}} {after} {{vdd*{values[edge]}}}")
    return "pwl(" + " ".join(points) + ")"


def moving_pwl(values, accesses, edge_time):
    """Input at its setup and hold limits: from the hold limit after each access edge it carries the
    inverse of its next level, and from the setup limit before the next edge that level.

    values[k] is the level sampled at edge k of edge_time; edges 1 to `accesses` are accesses, and
    after them the input moves once, at the hold limit.
    """
    points = [f"0 {{vdd*{values[0]}}}"]
    for edge in range(1, len(values)):
        previous, value = values[edge - 1], values[edge]
        if edge <= accesses:
            points.append(f"{edge_time(edge - 1, 'thold+tskew')} {{vdd*{previous}}} "
                          f"{edge_time(edge - 1, 'thold+tskew+100p')} {{vdd*{1 - value}}}")
            points.append(f"{edge_time(edge, '-tsetup+tskew')} {{vdd*{1 - value}}} "
                          f"{edge_time(edge, '-tsetup+tskew+100p')} {{vdd*{value}}}")
        elif value != previous:
            points.append(f"{edge_time(edge - 1, 'thold+tskew')} {{vdd*{previous}}} "
                          f"{edge_time(edge - 1, 'thold+tskew+100p')} {{vdd*{value}}}")
    return "pwl(" + "\n+ ".join(points) + ")"


def limit_breakpoints(edges):
    """An unloaded source with a corner at every setup and hold instant of the first `edges` clocks."""
    points = ["0 0"]
    for edge in range(edges):
        points.append(f"{regular_edge(edge, '-tsetup+tskew')} 0 {regular_edge(edge, '-tsetup+tskew+100p')} 1 "
                      f"{regular_edge(edge, 'thold+tskew')} 1 {regular_edge(edge, 'thold+tskew+100p')} 0")
    return "Vlimits limits 0 pwl(" + "\n+ ".join(points) + ")"


def relative_edge(edge, offset="0"):
    """Time after the rising edge that comes first after READY rises, which the bench finds at run time."""
    return f"{{tck*{edge}{signed(offset)}}}"


# The run ends this long after the clock source's edge at which the last read's data is due; the CLK
# pin lags its source by up to 0.29 ns (ss), and the check must see that edge at the pin.
END_AFTER_EDGE_NS = 0.5


def wait_for_ready(pins, ops):
    """Control lines that hold the inputs until READY rises, then start the accesses on the next edges.

    The inputs' waveforms start at the first rising edge after READY (time 0 of relative_edge), and are
    held at their first level by a delay of 1 s until then. The run ends just after the edge that
    follows the last access, when the last read's data is due. RST_N is released at edge 1 and calibration
    takes at least four clocks after it, so READY is looked for only from 40 ns on, when the supply has
    settled and reset has cleared any level that READY powered up with.
    """
    return ["* WAIT FOR READY"] + settle_then(next_edge_after("v(ready) > half", "tfirst") + start_inputs(pins, ops))


def next_edge_after(condition, name):
    """Control lines that run until `condition` holds, then set `name` to the next rising edge of the clock."""
    return [f"stop when {condition}",
            "resume",
            "delete all",
            "let last = length(time) - 1",
            f"let {name} = period * (floor(time[last] / period - 0.5) + 1.5)"]


def start_inputs(pins, ops):
    """Control lines that start the held inputs at tfirst and end the run just after the last access."""
    return ([f"alter @v{pin}[td] = tfirst" for pin in pins]
            + [f"let tend = tfirst + period * {len(ops) + 1} + {END_AFTER_EDGE_NS}n",
               "stop when time > $&tend",
               "resume",
               "echo first rising edge after READY at $&tfirst s"])


def settle_then(lines):
    """Control lines that run past the supply ramp and reset, then read VDD/2 and the clock period."""
    return ([f"stop when time > {stim.READY_SEARCH_NS}n",
             "run",
             "delete all",
             "let last = length(time) - 1",
             "let half = v(vdd)[last] / 2",
             "let period = v(tck_v)[last]"] + lines)


def limit_params():
    """Clock period, low time, setup and hold of the ports' table, and the clock buffer's lag."""
    timing = stim.INPUT_TIMING_NS
    params = [f".param t{name}={{vdd < {stim.FAST_FROM_VDD} ? {slow}n : {fast}n}}" for name, (slow, fast) in
              [("low", timing["low"]), ("setup", timing["setup"]), ("hold", timing["hold"])]]
    # The clock pin's buffer drives the whole clock load and lags the input pins' buffers, by 86 ps at
    # ss and 32 ps at ff in the search runs. The inputs move that much later, so the limits hold at
    # the macro's pins.
    params.append(f".param tskew={{vdd < {stim.FAST_FROM_VDD} ? 86p : 32p}}")
    return params


def min_period():
    slow, fast = stim.INPUT_TIMING_NS["period"]
    return f"{{vdd < {stim.FAST_FROM_VDD} ? {slow:g}n : {fast:g}n}}"


def deck(title, ops, total_edges, tmax, control, clock=None, saves=(), measures=(),
         first_op=stim.FIRST_OP_EDGE, edge_time=regular_edge, tstop=None, params=(), wait_ready=False,
         start=None, tck="{vdd < 1.199 ? 12n : 8n}", at_limits=False):
    """A macro-level deck. With wait_ready, the accesses wait for READY instead of starting at first_op;
    start replaces the control section's plain run. With at_limits, the clock runs at the minimum
    period and low time of the ports' table and the inputs move at their setup and hold limits."""
    if wait_ready or start:
        saves = list(saves) + [f"v({node})" for node in ("vdd", "tck_v", "ready") if f"v({node})" not in saves]
    if wait_ready:
        # room for the longest calibration that the specification allows
        total_edges = stim.RESET_CLOCKS + stim.CALIBRATION_CLOCKS_MAX + 1 + len(ops) + 1
        first_op = total_edges - len(ops) - 1
    lines = [f"* {title}",
             "* generated by benches/gen_benches.py from tools/alym_stimulus.py",
             ".include $ROOT/spice/alym.spice",
             ".include $ROOT/build/netlist/alym_cal.spice",
             "",
             "* SUPPLIES",
             f".param tck={tck}",
             ".param tramp=2n"] + list(params) + (limit_params() if at_limits else []) + [
             f".param tstop={tstop or edge_time(total_edges)}",
             "* The supplies ramp up from 0 V with every node at 0 V, as at power-up. A DC operating",
             "* point of the latches was slow to find and could start the macro idle by luck.",
             "Vdd vdd 0 pwl(0 0 {tramp} {vdd})",
             "Vbench vddb 0 pwl(0 0 {tramp} {vdd})",
             "",
             "* CLOCK",
             clock or ("Vclk clk_s 0 pulse(0 {vdd} {tck/2} 100p 100p {tck-tlow-100p} {tck})" if at_limits else
                       "Vclk clk_s 0 pulse(0 {vdd} {tck/2} 100p 100p {tck/2-100p} {tck})"),
             "Xbclk clk clk_s vddb 0 sg13g2_buf_4",
             "",
             "* INPUTS"]
    levels = pin_levels(ops, total_edges, first_op, data_held=at_limits)
    waiting = [pin for pin in PINS_IN if pin != "rst_n"] if wait_ready else []
    for pin in PINS_IN:
        if pin in waiting and at_limits:
            wave = f"{moving_pwl(levels[pin][first_op - 1:], len(ops), relative_edge)} td=1"
        elif pin in waiting:
            # from the interval before the first access on, in time after the edge that opens it
            wave = f"{pwl(levels[pin][first_op - 1:], relative_edge)} td=1"
        else:
            wave = pwl(levels[pin], edge_time)
        lines.append(f"V{pin} {pin}_s 0 {wave}")
        lines.append(f"Xb{pin} {pin} {pin}_s vddb 0 sg13g2_buf_1")
    if wait_ready or start:
        lines += ["* the clock period as a voltage, for the control section", "Vtck tck_v 0 {tck}"]
    if at_limits:
        lines += ["", "* BREAKPOINTS",
                  "* The inputs move by whole clocks once READY is seen, and a source moved while the run goes",
                  "* loses its corners as breakpoints, so this source keeps one at every setup and hold instant.",
                  limit_breakpoints(total_edges + 1)]
    lines += ["", "* MACRO", "Xalym " + " ".join(MACRO_PORTS) + " alym", "", "* OUTPUT LOADS"]
    for pin in PINS_OUT:
        lines.append(f"Xl{pin} {pin}_load {pin} vddb 0 sg13g2_inv_1")
        lines.append(f"XC{pin} {pin} 0 cparasitic c=5f")
    lines += ["", f".save {' '.join(saves)}" if saves else "",
              f".tran 10p {{tstop}} 0 {tmax} uic"] + list(measures)
    # A .control section makes ngspice evaluate .meas twice, and the second pass fails on param measures.
    if wait_ready:
        lines += ["", ".control"] + wait_for_ready(waiting, ops) + control + [".endc"]
    elif start:
        lines += ["", ".control"] + start + control + [".endc"]
    elif control:
        lines += ["", ".control", "run"] + control + [".endc"]
    if wait_ready or start or control:
        lines.insert(len(lines) - 1, "rusage tranpoints traniter accept rejected")
    lines += [".end", ""]
    return "\n".join(lines)


# inner nets of row 1 and columns 0 and 1, for the datasheet's read and write plots
PROBES = ["xalym.rwl1", "xalym.wwl1", "xalym.rbl0", "xalym.rbl1", "xalym.wbl0", "xalym.wblb0",
          "xalym.sae", "xalym.xarray.xr1c0_q"]


def waves_control(name, probes=(), currents=()):
    vectors = " ".join([f"v({node})" for node in ["clk"] + PINS_OUT + list(probes)] + [f"i({source})" for source in currents])
    return ["set wr_singlescale", "set wr_vecnames", "option numdgt=5", f"wrdata {name} {vectors}"]


def main(benches=ROOT / "benches"):
    benches = pathlib.Path(benches)
    wave_nodes = [f"v({node})" for node in ["clk"] + PINS_OUT]

    ops = stim.macro_ops()
    edges = stim.FIRST_OP_EDGE + len(ops) + 1
    (benches / "macro.sp").write_text(deck(
        "ALYM macro: calibration, then the checkerboard and its inverse as a march at the input timing limits",
        ops, edges, "100p",
        waves_control("macro.txt", PINS_IN[1:] + PROBES),
        saves=wave_nodes + [f"v({node})" for node in PINS_IN[1:] + PROBES], wait_ready=True,
        tck=min_period(), at_limits=True))

    ops = stim.access_ops()
    edges = stim.FIRST_OP_EDGE + len(ops) + 1
    (benches / "access.sp").write_text(deck(
        "ALYM access time: alternating words in rows 0 and 15", ops, edges, "50p",
        waves_control("access.txt", ["xalym.sae"]), saves=wave_nodes + ["v(xalym.sae)"], wait_ready=True))

    ops = stim.energy_ops()
    reads = sum(1 for kind, _, _ in ops if kind == "read")
    writes = len(ops) - reads
    # Measured in the control section, from the first read's edge to the edge after the last read; tfirst
    # (wait_for_ready) is the edge before the first access.
    measures = [f"let tfrom = tfirst + period * {writes + 1}",
                f"let tto = tfirst + period * {writes + reads + 1}",
                "meas tran charge integ i(vdd) from=$&tfrom to=$&tto",
                "meas tran supply avg v(vdd)",
                "meas tran ready_level find v(ready) at=$&tfrom",
                "let tlast = time[length(time) - 1]",
                "* no figure unless READY was up for the first read and every read lies inside the run",
                "if ready_level > supply / 2",
                "  if tlast >= tto",
                f"    let read_pj = -charge * supply / {reads} * 1e12",
                "    print read_pj",
                "  else",
                "    echo energy: the run ended before the edge after the last read",
                "  end",
                "else",
                "  echo energy: READY was low at the first read",
                "end"]
    (benches / "energy.sp").write_text(deck(
        "ALYM read energy: alternating checkerboard words", ops, 0, "100p", measures,
        saves=["v(vdd)", "i(vdd)", "v(clk)", "v(ready)"], wait_ready=True))

    ops = stim.standby_ops()
    edges = stim.FIRST_OP_EDGE + len(ops) + 1
    (benches / "standby.sp").write_text(standby_deck(ops, edges))
    (benches / "leakage.sp").write_text(leakage_deck())

    (benches / "reset.sp").write_text(reset_deck())


# block, instance count in the macro, pins, and the .ic of its held nodes for each idle state
LEAKAGE_BLOCKS = [
    ("decoder", 1, "0 0 0 0 0 0 " + " ".join(f"s{row}" for row in range(18)), "alym_decoder", {"": {}}),
    ("wldrv_selected", 1, "vdd 0 wl_sel", "alym_wldrv", {"": {}}),
    ("wldrv_other", 33, "0 0 wl_other", "alym_wldrv", {"": {}}),
    ("sense", 16, "vdd 0 q_{state}", "alym_sense",
     {"q0": {"m": 1, "mb": 0, "s": 0, "sb": 1}, "q1": {"m": 0, "mb": 1, "s": 1, "sb": 0}}),
    ("sae_timer", 1, "vdd 0 vdd 0 sae done", "alym_sae_timer", {"": {}}),
    ("ctrl", 1, "{clock} vdd 0 0 0 pchb rwlen wwlen wden lopen_{state} lopenb_{state}", "alym_ctrl",
     {"clk_low": {"rbusy": 0, "rbusyb": 1, "wbusy": 0, "wbusyb": 1},
      "clk_high": {"rbusy": 0, "rbusyb": 1, "wbusy": 0, "wbusyb": 1}}),
    ("inlatch", 2, "{pin} 0 0 {open} {openb} out_{state}", "alym_inlatch",
     {"open_d0": {"x": 1, "y": 0}, "open_d1": {"x": 0, "y": 1},
      "closed_d0": {"x": 1, "y": 0}, "closed_d1": {"x": 0, "y": 1}}),
    ("inlatch_plain", 25, "{pin} {open} {openb} out_{state}", "alym_inlatch_plain",
     {"open_d0": {"x": 1, "y": 0}, "open_d1": {"x": 0, "y": 1},
      "closed_d0": {"x": 1, "y": 0}, "closed_d1": {"x": 0, "y": 1}}),
    # released: both flops hold 1, so RSTS_N is high and the clear is off
    ("rstsync", 1, "{clock} vdd rsts", "alym_rstsync",
     {state: {"m1": 1, "mb1": 0, "s1": 0, "q1": 1, "m2": 1, "mb2": 0, "s2": 0, "q2": 1, "qb": 0}
      for state in ("clk_low", "clk_high")}),
]


def leakage_deck():
    """Each block alone at its idle input levels, on a supply of its own."""
    lines = ["* ALYM leakage of each block at its idle levels",
             "* generated by benches/gen_benches.py", "",
             "* Inputs are ideal levels: the figures are the blocks' own leakage, and the .ic lines give",
             "* every held node its idle state, since a latch that starts with both nodes equal hangs."]
    measures, ics = [], []
    for block, count, pins, cell, states in LEAKAGE_BLOCKS:
        for state, held in states.items():
            name = f"{block}_{state}" if state else block
            clock = "vdd" if state == "clk_high" else "0"
            pin = "vdd" if state.endswith("d1") else "0"
            opened = ("vdd", "0") if state.startswith("open") else ("0", "vdd")
            wired = pins.format(state=state, clock=clock, pin=pin, open=opened[0], openb=opened[1])
            wired = " ".join(net if net == "0" else f"{net}_{name}" for net in wired.split())
            lines += [f"V{name} vdd_{name} 0 {{vdd}}", f"X{name} {wired} vdd_{name} 0 {cell}"]
            ics += [f"v(x{name}.{node})={{vdd*{level}}}" for node, level in held.items()]
            measures.append((name, count))

    # ARRAY AND ITS BITLINE PERIPHERY
    for stored in (0, 1):
        name = f"array_d{stored}"
        wbl = " ".join(f"wbl{column}_{name}" for column in range(16))
        wblb = " ".join(f"wblb{column}_{name}" for column in range(16))
        rbl = " ".join(f"rbl{column}_{name}" for column in range(17))
        rvss = f"rvss_{name} rrvss_{name}"
        lines += [f"V{name} vdd_{name} 0 {{vdd}}", f"Vwdrv_{name} vdd_wdrv_{name} 0 {{vdd}}",
                  f"Vpch_{name} vdd_pch_{name} 0 {{vdd}}",
                  f"X{name} " + " ".join(["0"] * 34) + f" {wbl} {wblb} {rbl} {rvss} vdd_{name} 0 alym_array"]
        for column in range(16):
            lines.append(f"Xwdrv{column}_{name} 0 0 wbl{column}_{name} wblb{column}_{name} vdd_wdrv_{name} 0 alym_wdrv")
        for column in range(17):
            kind, foot = ("alym_precharge_replica", "rrvss") if column == 16 else ("alym_precharge", "rvss")
            lines.append(f"Xpch{column}_{name} 0 rbl{column}_{name} {foot}_{name} vdd_pch_{name} 0 {kind}")
        for row in range(16):
            for column in range(16):
                cell = f"x{name}.xr{row}c{column}"
                ics += [f"v({cell}_q)={{vdd*{stored}}}", f"v({cell}_qb)={{vdd*{1 - stored}}}"]
        measures += [(name, 1), (f"wdrv_{name}", 1), (f"pch_{name}", 1)]

    lines += ["", ".ic " + ics[0]] + [f"+ {ic}" for ic in ics[1:]]
    # The floating write bitlines settle through leakage alone, which takes microseconds at ff.
    lines += ["", ".tran 1n 20u 0 200n uic"]
    for name, count in measures:
        lines.append(f".meas tran i_{name} avg i(v{name}) from=15u to=20u")
        lines.append(f".meas tran na_{name} param='-1e9*{count}*i_{name}'")
    lines += [".end", ""]
    return "\n".join(lines)


def standby_deck(ops, edges):
    def edge_time(edge, offset="0"):
        return f"{{tck*{edge + 0.5}+tidle*{stim.idle_stretches_before(ops, edge)}+{offset}}}"

    stops = [stim.FIRST_OP_EDGE + index for index, (kind, _, _) in enumerate(ops) if kind == "stop"]
    points = ["0 0"]
    for edge in range(edges):
        high = "tck/2+tidle" if edge in stops else "tck/2"
        points.append(f"{edge_time(edge)} 0 {edge_time(edge, '100p')} {{vdd}} "
                      f"{edge_time(edge, high)} {{vdd}} {edge_time(edge, high + '+100p')} 0")
    clock = "Vclk clk_s 0 pwl(" + "\n+ ".join(points) + ")"

    # CLOCK PERIOD
    # The accesses run at the minimum period of the ports' timing table (12 ns at 0.9 V, 5 ns from 1.2 V
    # up, with half of it low, above the minimum low and high times), not at the other benches' 8 ns: the
    # step limiter below holds the step short over the whole period, so a clock costs about in proportion
    # to its length, and the figures come from the stretches and the read-back, not from the period.

    # STEP LIMITER
    # A long maximum step (20 ns) keeps the stretches cheap, but a step of 2 ns across the replica's
    # restore after a read edge already failed Newton's iteration, and ngspice then retried from the
    # failed iterate down to "timestep too small" (design failures note). While the clock runs, an RC on
    # nodes of its own, driven by a 2 GHz sine, holds ngspice's truncation-error control to steps of
    # about 100 ps or less, as the macro bench's maximum step does (alone in a deck of its own, 1 GHz gave
    # steps of 118 ps on average and 180 ps at most); a gate turns the sine off over each stretch, where
    # the step grows to 20 ns. It replaces a corner every 50 ps from 1.5 to 4 ns after each edge, which
    # held the step at 2 ns in the stretches, where they then cost about 270 s of CPU each.
    gate = ["0 1"]
    for number, stop in enumerate(stops):
        fall_before = f"tck*{stop}+tidle*{2 * number}"
        edge = edge_time(stop)[1:-1]
        fall_after = f"tck*{stop + 1}+tidle*{2 * number + 2}"
        gate += [f"{{{fall_before}+20n}} 1", f"{{{fall_before}+21n}} 0", f"{{{edge}-10n}} 0", f"{{{edge}-9n}} 1",
                 f"{{{edge}+20n}} 1", f"{{{edge}+21n}} 0", f"{{{fall_after}-10n}} 0", f"{{{fall_after}-9n}} 1"]
    limiter = ["Vlgate lgate 0 pwl(" + "\n+ ".join(gate) + ")",
               "Blim lim 0 V = v(lgate) * (1 + 0.5*sin(2*3.14159265*2g*time))",
               "Rlim lim limc 1",
               "Clim limc 0 1p"]
    # STORED NODES
    # Q - QB of every data cell at the end of each current window, taken from the saved nodes after the run
    # and written as one row an instant to standby_cells.txt; standby.txt keeps the pins only.
    cells = [f"r{row}c{column}" for row in range(stim.WORDS) for column in range(stim.BITS)]
    instants = []
    for stop in stops:
        instants += [edge_time(stop, f"-{stim.WINDOW_GUARD_NS}n"),
                     edge_time(stop, f"tck/2+tidle-{stim.WINDOW_GUARD_NS}n")]
    # and again once the clock has run the reads after each stop
    after_reads = len(stim.STANDBY_READ_ROWS) + 1
    instants += [edge_time(stop + after_reads, f"-{stim.READBACK_SAMPLE_NS}n") for stop in stops]
    params = [f".param tidle={stim.IDLE_US}u"] + [f".csparam tcell{index}={at}" for index, at in enumerate(instants)]
    probes = ["xalym.vddf", "xalym.sae"] + [f"xalym.rwl{row}" for row in stim.STANDBY_READ_ROWS]
    control = waves_control("standby.txt", currents=["vdd"], probes=probes)
    control += ["set tranplot = $curplot", "let points = length(time)"]
    # first time point at or after each instant; the limiter keeps the step there near 100 ps
    control += [f"let index{index} = points - nint(mean(time ge tcell{index}) * points)"
                for index in range(len(instants))]
    control += ["setplot new", f"let sampled = vector({len(instants)})"]
    control += [f"let {cell} = vector({len(instants)})" for cell in cells]
    for index in range(len(instants)):
        at = f"{{$tranplot}}.index{index}"
        control.append(f"let sampled[{index}] = {{$tranplot}}.time[{at}]")
        control += [f"let {cell}[{index}] = {{$tranplot}}.v(xalym.xarray.x{cell}_q)[{at}]"
                    f" - {{$tranplot}}.v(xalym.xarray.x{cell}_qb)[{at}]" for cell in cells]
    control += ["option numdgt=9", "wrdata standby_cells.txt " + " ".join(cells)]
    nodes = [f"v(xalym.xarray.x{cell}_{node})" for cell in cells for node in ("q", "qb")]
    return deck("ALYM standby current and retention: all 0s and all 1s stored, clock stopped low and high",
                ops, edges, "20n", control, clock=clock + "\n" + "\n".join(limiter), edge_time=edge_time,
                params=params, tck=min_period(),
                saves=[f"v({node})" for node in ["clk"] + PINS_OUT + probes] + ["i(vdd)"] + nodes)


# inner nets of the reset bench: the logic's read request, the fixed rows' read word lines, the synchronised
# reset, the logic's supply and its header's gate
RESET_PROBES = ["xalym.ce_cal", "xalym.rwl16", "xalym.rwl17", "xalym.rsts_n", "xalym.vddf", "xalym.xcalpower.hdr"]


def reset_deck():
    """RST_N released at each phase of stim.RESET_PHASES: cut after the first read, then a whole calibration,
    then a warm reset after READY, then accesses through the pins."""
    releases = stim.reset_release_edges()
    ops = stim.reset_ops()
    phases = stim.RESET_PHASES
    points = ["0 0"]
    for offset, edge in zip(phases, releases):
        release = f"tck*{edge + 1}{offset:+}n"
        points.append(f"{{{release}}} 0 {{{release}+100p}} {{vdd}}")
        if edge != releases[-1]:
            again = f"tck*{edge + stim.RESET_RELEASE_CLOCKS + 0.5 + stim.RESET_ASSERT_SHARE}"
            points.append(f"{{{again}}} {{vdd}} {{{again}+100p}} 0")

    # WARM RESET
    # A second source in series pulls RST_N low from the time that the control section gives it.
    warm_low = f"tck*{0.5 - stim.RESET_ASSERT_SHARE}{phases[-1]:+}n"
    warm = f"Vrst_warm rst_n_w 0 pwl(0 0 100p {{-vdd}} {{{warm_low}}} {{-vdd}} {{{warm_low}+100p}} 0) td=1"

    # LONG STANDBY
    # With the header off, VDDF sags only through the logic's leakage on its 1.94 pF, a few mV a
    # microsecond. A bench NMOS drains it in a few clocks instead, so that the warm reset meets the logic
    # with its supply collapsed and its state lost, as after a long standby.
    bleed = stim.RESET_BLEED_CLOCKS
    drain = ["Xbleed xalym.vddf bleed 0 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1",
             f"Vbleed bleed 0 pwl(0 0 100p {{vdd}} {{tck*{bleed}}} {{vdd}} {{tck*{bleed}+100p}} 0) td=1"]

    # RUN CONTROL
    # Each wait ends at a level of the circuit's own, so READY and the header decide when RST_N falls and
    # when the accesses start. The header's gate is waited for as well, because the warm reset is meant to
    # meet the logic with its supply switched off.
    cold = f"period * {releases[-1] + 1} {'-' if phases[-2] < 0 else '+'} {abs(phases[-2])}n"
    start = ["* RUN CONTROL"] + settle_then([
        f"let trelease = {cold} + period",
        "stop when time > $&trelease",
        "resume",
        "delete all",
        "stop when v(ready) > half",
        "resume",
        "delete all"]
        + next_edge_after("v(xalym.xcalpower.hdr) > half", "tbleed")
        + ["alter @vbleed[td] = tbleed",
           f"let tassert = tbleed + period * {stim.RESET_BLEED_CLOCKS + 1 + stim.RESET_ASSERT_SHARE}",
           "alter @vrst_warm[td] = tassert",
           "echo warm reset at $&tassert s",
           f"let trelease = tassert + period * {1.5 - stim.RESET_ASSERT_SHARE}",
           "stop when time > $&trelease",
           "resume",
           "delete all"]
        + next_edge_after("v(ready) > half", "tfirst")
        + start_inputs([pin for pin in PINS_IN if pin != "rst_n"], ops))

    # The clock runs at the minimum period of the ports' timing table (12 ns at 0.9 V, 5 ns from 1.2 V up),
    # where a release has the least time to settle before the next edge. CE and WE stay high at the pins
    # through every calibration, which the macro must ignore until READY.
    edges = stim.RESET_BOUND_CLOCKS
    text = deck("ALYM reset release near the synchroniser's sampling edge, reset in mid-access and warm reset",
                ops, edges, "100p", waves_control("reset.txt", ["rst_n"] + RESET_PROBES), first_op=1,
                start=start, tck=min_period(),
                saves=[f"v({node})" for node in ["clk", "rst_n"] + PINS_OUT + RESET_PROBES])
    levels = pin_levels(ops, len(ops) + 2, 1)
    lines = text.split("\n")
    for index, line in enumerate(lines):
        if line.startswith("Vrst_n rst_n_s 0 "):
            lines[index] = "Vrst_n rst_n_s rst_n_w pwl(" + "\n+ ".join(points) + ")\n" + warm + "\n" + "\n".join(drain)
        for pin in PINS_IN:
            if pin != "rst_n" and line.startswith(f"V{pin} {pin}_s 0 "):
                lines[index] = f"V{pin} {pin}_s 0 {pwl(levels[pin], relative_edge)} td=1"
    return "\n".join(lines)


if __name__ == "__main__":
    main(*sys.argv[1:2])
