#!/usr/bin/env python3
"""Model bench of sram16x16: block runs, the model in Icarus, and macro_read on transistors."""

import json
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "measure"))
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "seq"))

import blocks  # noqa: E402
import gen_benches  # noqa: E402
import macro_waves  # noqa: E402
import run_seq_sim  # noqa: E402

BITS = 16
START_NS = 200.0
RESET_RELEASE_NS = 20.0
PROLOGUE_PERIOD_NS = 10.0
UNIT_DELAY_NS = 0.001
EDGE_FS = 1e-15

PWL_START = re.compile(r"^v(\S+)\s+(\S+)\s+0\s+pwl\(\s*(.*)$", re.IGNORECASE)
TRACE = re.compile(r"^model (clk|ready|dout|se) (-?\d+(?:\.\d*)?) (\S+)$")


class BenchError(Exception):
    pass


def progress(message):
    print(f"model: {message}", file=sys.stderr, flush=True)


def child_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# Read sequence of macro_read

def macro_read_deck(header, netlist):
    """macro_read as benches/gen_benches.py writes it, with the corner's models and cells.

    Includes of files that define a cell of the netlist are dropped, as the
    sign-off tool drops a deck's own copies of its cells.
    """
    text = gen_benches.macro_read(blocks.sequencer_netlist(netlist))
    cells = blocks.subckt_names(Path(netlist).read_text())
    lines = text.splitlines()
    deck = [lines[0], f".include {header}", f".include {netlist}"]
    for line in lines[1:]:
        line = line.replace("$ROOT", str(ROOT))
        words = line.split()
        if words and words[0].lower() == ".include":
            included = Path(words[1])
            if not included.is_file():
                raise BenchError(f"macro_read includes {included}, which does not exist")
            if blocks.subckt_names(included.read_text()) & cells:
                continue
        deck.append(line)
    return "\n".join(deck) + "\n"


def pwl_sources(deck_text):
    """{pin: [(ns, level)]} of every PWL source src_PIN in a deck, levels 0 or 1."""
    sources = {}
    lines = deck_text.splitlines()
    index = 0
    while index < len(lines):
        match = PWL_START.match(lines[index])
        index += 1
        if not match:
            continue
        name, node, words = match.group(1), match.group(2), match.group(3).split()
        while ")" not in words:
            if index >= len(lines) or not lines[index].startswith("+"):
                raise BenchError(f"unterminated PWL source v{name}")
            words += lines[index][1:].split()
            index += 1
        words = words[:words.index(")")]
        if len(words) % 2:
            raise BenchError(f"odd PWL list in v{name}")
        points = []
        for time_text, level_text in zip(words[::2], words[1::2]):
            if level_text == "{vdd}":
                level = 1
            elif level_text == "0":
                level = 0
            else:
                raise BenchError(f"v{name}: level {level_text!r} is neither 0 nor {{vdd}}")
            points.append((blocks.spice_number(time_text) * 1e9, level))
        if not node.startswith("src_"):
            raise BenchError(f"PWL source v{name} drives {node}, not a src_ net")
        sources[node[len("src_"):]] = points
    return sources


def pin_events(points):
    """Initial level and (ns, level) changes at the middle of each ramp."""
    if not points:
        raise BenchError("empty PWL list")
    initial = points[0][1]
    events = []
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t1 < t0:
            raise BenchError("PWL time goes back")
        if v1 != v0:
            events.append(((t0 + t1) / 2, v1))
    return initial, events


def expect_lines(deck_text):
    return [match.group(1) for match in re.finditer(r'^echo "(expect [^"]*)"', deck_text, re.MULTILINE)]


# Icarus bench

PIN_WIDTHS = {"addr": 4, "din": BITS}


def verilog_pin(pin):
    for bus in PIN_WIDTHS:
        if pin.startswith(bus) and pin[len(bus):].isdigit():
            return f"{bus}[{pin[len(bus):]}]"
    return pin


def icarus_bench(sources, start_words, parameters):
    """The model at its pins, reset, then driven by macro_read's sources from START_NS."""
    required = {"clk", "cs", "we", "sleep", "rst_n"} | {f"addr{bit}" for bit in range(4)} \
        | {f"din{bit}" for bit in range(BITS)}
    missing = required - set(sources)
    if missing:
        raise BenchError("macro_read drives no " + ", ".join(sorted(missing)))

    # Reset and wake with cs low, then the read sequence
    schedule = []
    for pin in sorted(required):
        initial, events = pin_events(sources[pin])
        if pin != "clk":
            schedule.append((START_NS, pin, initial))
        schedule += [(START_NS + time, pin, level) for time, level in events]
        if pin == "clk":
            if initial != 0:
                raise BenchError("macro_read's clock does not start low")
    edge = PROLOGUE_PERIOD_NS / 2
    while edge + PROLOGUE_PERIOD_NS / 2 <= START_NS:
        schedule += [(edge, "clk", 1), (edge + PROLOGUE_PERIOD_NS / 2, "clk", 0)]
        edge += PROLOGUE_PERIOD_NS
    schedule.append((RESET_RELEASE_NS, "rst_n", 1))
    schedule.sort(key=lambda item: item[0])
    stop_ns = schedule[-1][0] + 20.0

    overrides = ",\n    ".join(f".{name}({value!r})" for name, value in parameters.items())
    lines = [
        "// model bench on the read sequence of macro_read, generated by model/run_model.py",
        "`timescale 1ns / 1ps",
        "module model_tb;",
        "  logic clk = 1'b0, rst_n = 1'b0, cs = 1'b0, we = 1'b0, sleep = 1'b0;",
        "  logic [3:0] addr = '0;",
        "  logic [15:0] din = '0;",
        "  logic [15:0] dout;",
        "  logic ready;",
        "  real se_ns;",
        "",
        f"  sram16x16 #(\n    {overrides}\n  ) dut (.*);",
        "",
        "  initial begin",
    ]
    for row, word in sorted(start_words.items()):
        lines.append(f"    dut.array.memory[{row}] = 16'h{word:04x};")
    lines.append("  end")
    lines += [
        "",
        "  always @(clk) $display(\"model clk %0.4f %b\", $realtime, clk);",
        "  always @(ready) $display(\"model ready %0.4f %b\", $realtime, ready);",
        "  always @(dout) $display(\"model dout %0.4f %b\", $realtime, dout);",
        "  always @(posedge dut.array.se) begin",
        "    se_ns = $realtime;",
        "    #0.001 $display(\"model se %0.4f %0.4f\", se_ns, dut.array.split_mv);",
        "  end",
        "",
        "  initial begin",
    ]
    now = 0.0
    for time, pin, level in schedule:
        if time > now:
            lines.append(f"    #{time - now:.4f};")
            now = time
        lines.append(f"    {verilog_pin(pin)} = 1'b{level};")
    lines += [f"    #{stop_ns - now:.4f};", "    $display(\"model done\");", "    $finish;",
              "  end", "endmodule", ""]
    return "\n".join(lines)


def run_icarus(bench_text, folder):
    folder.mkdir(parents=True, exist_ok=True)
    bench = folder / "model_tb.sv"
    bench.write_text(bench_text)
    # Flops switch 1 ps after the clock, so the control edges sit at the clock pin.
    compile_command = ["iverilog", "-g2012", "-DFUNCTIONAL", f"-DUNIT_DELAY=#{UNIT_DELAY_NS}",
                       "-o", "model.vvp", "-s", "model_tb", *map(str, run_seq_sim.kit_models()),
                       str(ROOT / "rtl" / "sram_sequencer.sv"),
                       str(ROOT / "model" / "sram16x16.sv"), bench.name]
    for command, log in ((compile_command, "iverilog.log"),
                         (["vvp", "-n", "model.vvp"], "vvp.log")):
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
        (folder / log).write_text(result.stdout + result.stderr)
        if result.returncode != 0:
            raise BenchError(f"{command[0]} exited with {result.returncode}, see {folder / log}")
    return (folder / "vvp.log").read_text()


def parse_trace(text):
    """Events of the Icarus log: {"clk"|"ready"|"dout": [(ns, bits)], "se": [(ns, split mV)]}."""
    events = {"clk": [], "ready": [], "dout": [], "se": []}
    done = False
    for line in text.splitlines():
        if not line.startswith("model "):
            continue
        if line.strip() == "model done":
            done = True
            continue
        match = TRACE.match(line.strip())
        if not match:
            raise BenchError(f"unparsed line in the Icarus log: {line!r}")
        kind, time, value = match.group(1), float(match.group(2)), match.group(3)
        if kind == "se":
            try:
                events[kind].append((time, float(value)))
            except ValueError:
                raise BenchError(f"split is not a number: {line!r}") from None
        else:
            width = BITS if kind == "dout" else 1
            if len(value) != width or set(value) - set("01xzXZ"):
                raise BenchError(f"{kind} is not {width} bits: {line!r}")
            events[kind].append((time, value.lower()))
    if not done:
        raise BenchError("the Icarus run did not reach its end")
    # dout may never leave its unknown start when no read clears the offset
    for kind in ("clk", "ready", "se"):
        if not events[kind]:
            raise BenchError(f"no {kind} event in the Icarus log")
    return events


def model_waves(events, vdd, start_ns):
    """Waves in the form of macro_waves.load_waves, rebuilt from the model's edges.

    Each edge becomes a step of 1 fs, so a crossing at half supply falls on it.
    """
    if not events["dout"]:
        raise BenchError("no dout event in the Icarus log")
    later = [(time, value) for time, value in events["dout"] if time >= start_ns]
    unknown = [time for time, value in later if set(value) & set("xz")]
    if unknown:
        raise BenchError(f"the model drives an unknown dout at {unknown[0] - start_ns:.3f} ns "
                         "of the read sequence")

    changes = []
    for time, value in events["clk"]:
        changes.append((time, "clk", [value == "1"]))
    for time, value in events["ready"]:
        changes.append((time, "ready", [value == "1"]))
    for time, value in events["dout"]:
        changes.append((time, "dout", [value[BITS - 1 - bit] == "1" for bit in range(BITS)]))
    changes.sort(key=lambda item: item[0])

    names = ["clk", "ready"] + [f"dout{bit}" for bit in range(BITS)]
    level = {name: 0.0 for name in names}
    columns = {name: [] for name in ["time"] + names}

    def sample(seconds):
        columns["time"].append(seconds)
        for name in names:
            columns[name].append(level[name])

    def apply(kind, bits):
        targets = ["clk"] if kind == "clk" else ["ready"] if kind == "ready" else names[2:]
        for name, bit in zip(targets, bits):
            level[name] = vdd if bit else 0.0

    # Levels at the start of the sequence, then a step at each later edge
    index = 0
    while index < len(changes) and changes[index][0] <= start_ns:
        apply(changes[index][1], changes[index][2])
        index += 1
    sample(0.0)
    while index < len(changes):
        time = changes[index][0]
        seconds = (time - start_ns) * 1e-9
        sample(seconds)
        while index < len(changes) and changes[index][0] == time:
            apply(changes[index][1], changes[index][2])
            index += 1
        sample(seconds + EDGE_FS)
    sample(columns["time"][-1] + 1e-9)

    waves = {name: np.array(values) for name, values in columns.items()}
    if np.any(np.diff(waves["time"]) <= 0):
        raise BenchError("model edges closer than the step width")
    return waves


def model_split(events, start_ns):
    splits = [split for time, split in events["se"] if time >= start_ns]
    if not splits:
        raise BenchError("no sense enable in the read sequence of the model")
    return min(splits)


def error_pct(model_ns, transistor_ns):
    if not transistor_ns > 0:
        raise BenchError(f"transistor access {transistor_ns} ns is not positive")
    if not model_ns > 0:
        raise BenchError(f"model access {model_ns} ns is not positive")
    return 100.0 * abs(model_ns - transistor_ns) / transistor_ns


def split_error_pct(model_mv, transistor_mv):
    if not transistor_mv > 0:
        raise BenchError(f"transistor split {transistor_mv} mV is not positive")
    if not model_mv > 0:
        raise BenchError(f"model split {model_mv} mV is not positive")
    return 100.0 * abs(model_mv - transistor_mv) / transistor_mv


# Transistor macro

def transistor_access(folder, vdd):
    """Access time of macro_read on transistors, as measure/macro_waves.py takes it."""
    log = folder / "macro_read.log"
    start = macro_waves.load_start(log)
    for solution in macro_waves.load_solutions(log):
        macro_waves.check_cells(solution, start)
        macro_waves.check_logic(solution, vdd)
    waves = macro_waves.load_waves(folder / "waves.txt")
    reads = macro_waves.load_expect(log)
    errors = macro_waves.read_errors(waves, reads, vdd)
    if errors:
        raise BenchError(f"the transistor macro read {errors} wrong bits")
    return macro_waves.access_times(waves, reads, vdd), macro_waves.bitline_split(waves, reads, vdd)


def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SPICE_USERINIT_DIR")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError("not set: " + ", ".join(missing))
    return (Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"],
            os.environ["SIGNOFF_NETLIST"], float(os.environ["SIGNOFF_VDD"]))


def main(argv=None):
    arguments = argv if argv is not None else sys.argv[1:]
    skip_macro = "--no-macro" in arguments
    try:
        folder, header, netlist, vdd = environment()
        cpu = {}

        # Simulate the blocks
        mark = child_seconds()
        decks = [
            ("row_path", blocks.row_path_deck(header, netlist, vdd),
             ["clk_wl_ns", "clk_rdgo_ns", "se_delay_ns", "split_mv"]),
            ("cell_read", blocks.cell_read_deck(header, netlist), ["i_read_ua", "q_mv"]),
            ("bitline_cap", blocks.bitline_deck(header, netlist), ["c_bl_ff"]),
            ("sense_amp_resolve", blocks.sense_amp_deck(header, netlist, vdd),
             ["resolve_ref_ns", "dout_ref_ns", "resolve_low_ns", "dout_low_ns",
              "dout_end_ref_mv", "dout_end_low_mv"]),
            ("sa_offset", blocks.offset_deck(header, netlist), ["offset_mv"]),
            ("wake_detector", blocks.wake_detector_deck(header, netlist), ["respond_ns"]),
        ]
        figures = {}
        for name, deck, names in decks:
            progress(f"simulating {name}")
            before = child_seconds()
            figures[name] = blocks.read_figures(
                blocks.run_ngspice(deck, folder / "blocks", name), names)
            cpu[name] = child_seconds() - before
            progress(f"{name}: " + ", ".join(f"{key} {value:.4g}" for key, value in figures[name].items()))
        sense = figures["sense_amp_resolve"]
        for name in ("ref", "low"):
            if sense[f"dout_end_{name}_mv"] > 100:
                raise BenchError(f"dout did not fall on the {name} split of the sense amplifier")
        parameters = blocks.model_parameters(figures["row_path"], figures["cell_read"],
                                             figures["bitline_cap"], sense, figures["sa_offset"])
        parameters["T_DETECT_NS"] = figures["wake_detector"]["respond_ns"]
        if not parameters["T_DETECT_NS"] > 0:
            raise BenchError(f"the wake detector responds in {parameters['T_DETECT_NS']:g} ns")
        cpu["blocks"] = child_seconds() - mark
        (folder / "model_parameters.json").write_text(json.dumps(parameters, indent=2) + "\n")
        progress("parameters " + ", ".join(f"{key} {value:.4g}" for key, value in parameters.items()))

        # Run the model on macro_read's sequence
        mark = child_seconds()
        deck = macro_read_deck(header, netlist)
        sources = pwl_sources(deck)
        expect = folder / "expect.txt"
        expect.write_text("\n".join(expect_lines(deck)) + "\n")
        reads = macro_waves.load_expect(expect)
        start_words = macro_waves.load_start(expect)
        if not start_words:
            raise BenchError("macro_read sets no starting words")
        progress("running the model in Icarus")
        trace = parse_trace(run_icarus(icarus_bench(sources, start_words, parameters),
                                       folder / "icarus"))
        split_mv = model_split(trace, START_NS)
        print(f"split_mv = {split_mv:.2f}", flush=True)
        print(f"offset_mv = {parameters['OFFSET_MV']:.4f}", flush=True)

        # The split alone, without the reads and the transistor comparison
        if skip_macro:
            progress("reads and transistor macro skipped (--no-macro)")
            return 0

        # Time the model's reads
        waves = model_waves(trace, vdd, START_NS)
        errors = macro_waves.read_errors(waves, reads, vdd)
        if errors:
            raise BenchError(f"the model read {errors} wrong bits")
        access_ns = macro_waves.access_times(waves, reads, vdd) * 1e9
        cpu["icarus"] = child_seconds() - mark
        print(f"access_ns = {access_ns:.4f}", flush=True)
        mark = child_seconds()
        macro = folder / "macro_read"
        progress(f"simulating macro_read on transistors in {macro}")
        log = blocks.run_ngspice(deck, macro, "macro_read")
        if "expect read" not in log:
            raise BenchError("macro_read printed no expected reads")
        transistor_s, transistor_split = transistor_access(macro, vdd)
        cpu["macro_read"] = child_seconds() - mark
        transistor_ns = transistor_s * 1e9
        print(f"transistor_access_ns = {transistor_ns:.4f}", flush=True)
        print(f"transistor_split_mv = {transistor_split * 1e3:.2f}", flush=True)
        print(f"error_pct = {error_pct(access_ns, transistor_ns):.3f}", flush=True)
        print(f"split_error_pct = {split_error_pct(split_mv, transistor_split * 1e3):.3f}",
              flush=True)
        progress("cpu seconds: " + ", ".join(f"{key} {value:.1f}" for key, value in cpu.items()))
    except (BenchError, blocks.BlockError, macro_waves.MeasureError,
            run_seq_sim.BenchError) as error:
        print(f"error: {error}", file=sys.stderr, flush=True)
        return 1
    except SystemExit as error:
        # gen_benches stops this way on a sequencer it does not know
        print(f"error: {error}", file=sys.stderr, flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
