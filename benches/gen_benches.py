#!/usr/bin/env python3
"""Whole-macro testbenches of sram16x16."""

from pathlib import Path

ROWS = 16
BITS = 16
PERIOD_NS = 20.0
EDGE_NS = 0.15
START_NS = 10.0
MAX_STEP = "100p"

# Reset held over two edges, then two synchronizer edges and the wake count.
RESET_CYCLES = 2
READY_CYCLES = 7

# Eight words and their complements, so the 16 words are distinct.
BASE_WORDS = [0xA5C3, 0x3C96, 0x0FF0, 0x5A69, 0xC3A5, 0x6996, 0xF00F, 0x9C36]
READ_WORD = 0xA5C3
MASK = (1 << BITS) - 1

INPUTS = (["cs", "we", "sleep", "rst_n"] + [f"addr{bit}" for bit in range(4)]
          + [f"din{bit}" for bit in range(BITS)])

RETENTION_SLEEP_NS = 10000.0
RETENTION_MAX_STEP = "5n"

# Edges from the wake edge to the first access, and from reset to it
WAKE_EDGES = 4
RESET_WAKE_EDGES = 6


def stored_word(address):
    word = BASE_WORDS[address // 2]
    return word if address % 2 == 0 else ~word & MASK


def bit_of(word, bit):
    return (word >> bit) & 1


class Stimulus:
    """Cycle-by-cycle input values, typed out as PWL sources."""

    def __init__(self, **initial):
        self.cycles = []
        self.expect = []
        self.pauses = {}
        self.initial = initial

    def defaults(self):
        return {"cs": 0, "we": 0, "sleep": 0, "rst_n": 1, "addr": 0, "din": 0}

    def cycle(self, **pins):
        values = self.defaults()
        values.update(pins)
        self.cycles.append(values)
        return len(self.cycles) - 1

    def idle(self, count, **pins):
        for _ in range(count):
            self.cycle(**pins)

    def reset(self):
        self.idle(RESET_CYCLES, rst_n=0)
        self.idle(READY_CYCLES)

    def write(self, address, word):
        self.cycle(cs=1, we=1, addr=address, din=word)

    def read(self, address, word, timed=True):
        index = self.cycle(cs=1, we=0, addr=address)
        self.expect.append((index, address, word, timed))

    def pause(self, length_ns):
        """Stop the clock low for length_ns before the next cycle."""
        index = len(self.cycles)
        self.pauses[index] = self.pauses.get(index, 0.0) + length_ns

    def edge_ns(self, index):
        paused = sum(length for start, length in self.pauses.items() if start <= index)
        return START_NS + index * PERIOD_NS + paused

    def pin_levels(self, values):
        levels = {
            "cs": values["cs"], "we": values["we"], "sleep": values["sleep"],
            "rst_n": values["rst_n"],
        }
        for bit in range(4):
            levels[f"addr{bit}"] = bit_of(values["addr"], bit)
        for bit in range(BITS):
            levels[f"din{bit}"] = bit_of(values["din"], bit)
        return levels

    def level_at(self, pin, time_ns):
        """Level of an input just after time_ns, from its PWL points."""
        level = 0
        for when, value in self.pwl(pin):
            if when <= time_ns + 1e-9:
                level = value
        return level

    def pwl(self, pin):
        # Inputs change half a period before the edge that samples them.
        points = []
        level = None
        if self.initial:
            level = self.pin_levels(self.defaults() | self.initial)[pin]
            points.append((0.0, level))
        for index, values in enumerate(self.cycles):
            new = self.pin_levels(values)[pin]
            when = self.edge_ns(index) - PERIOD_NS / 2
            if level is None:
                points.append((0.0, new))
            elif new != level:
                points.append((when, level))
                points.append((when + EDGE_NS, new))
            level = new
        return points

    def clock_pwl(self):
        points = [(0.0, 0)]
        for index in range(len(self.cycles)):
            rise = self.edge_ns(index)
            fall = rise + PERIOD_NS / 2
            points += [(rise - EDGE_NS / 2, 0), (rise + EDGE_NS / 2, 1),
                       (fall - EDGE_NS / 2, 1), (fall + EDGE_NS / 2, 0)]
        return points

    def stop_ns(self):
        return self.edge_ns(len(self.cycles))


def level_text(level):
    if isinstance(level, str):
        return level
    return "{vdd}" if level else "0"


def pwl_source(name, node, points):
    text = " ".join(f"{time:.4f}n {level_text(level)}" for time, level in points)
    words = text.split(" ")
    lines = [f"v{name} {node} 0 pwl("]
    for start in range(0, len(words), 12):
        lines.append("+ " + " ".join(words[start:start + 12]))
    lines.append("+ )")
    return "\n".join(lines)


def drivers(stimulus, clock_points):
    lines = ["* inputs through kit buffers on the bench supply"]
    for pin in INPUTS:
        lines.append(pwl_source(f"src_{pin}", f"src_{pin}", stimulus.pwl(pin)))
        lines.append(f"xdrv_{pin} src_{pin} 0 0 vddb vddb {pin} "
                     "sky130_fd_sc_hd__buf_2")
    lines += ["", "* clock through a kit clock buffer"]
    lines.append(pwl_source("src_clk", "src_clk", clock_points))
    lines.append("xdrv_clk src_clk 0 0 vddb vddb clk sky130_fd_sc_hd__clkbuf_4")
    return lines


def macro_instance():
    address = " ".join(f"addr{bit}" for bit in range(4))
    data_in = " ".join(f"din{bit}" for bit in range(BITS))
    data_out = " ".join(f"dout{bit}" for bit in range(BITS))
    lines = ["* macro under test", f"xdut clk rst_n cs we sleep {address} {data_in} "
             f"{data_out} ready vdd 0 sram16x16", "",
             "* dout loads: a kit flip-flop input each"]
    for bit in range(BITS):
        lines.append(f"xload{bit} 0 dout{bit} 0 0 vddb vddb load_q{bit} "
                     "sky130_fd_sc_hd__dfxtp_1")
    return lines


def header(title):
    return [
        title,
        "* generated by benches/gen_benches.py",
        "",
        ".include $ROOT/macro/column.sp",
        ".include $ROOT/macro/sram16x16.sp",
        "",
        "* macro supply and the bench's own driver supply",
        "vdd vdd 0 {vdd}",
        "vddb vddb 0 {vdd}",
        "",
    ]


def cell_ic(word_of_row, pattern_param=None, card=".ic"):
    """Initial states of every cell, one line a cell."""
    lines = []
    for row in range(ROWS):
        word = word_of_row(row)
        for bit in range(BITS):
            one = bit_of(word, bit)
            if pattern_param is None:
                q, qb = ("{vdd}", "0") if one else ("0", "{vdd}")
            else:
                level = f"{{vdd*({pattern_param} == {1 - one})}}"
                inverse = f"{{vdd*({pattern_param} == {one})}}"
                q, qb = level, inverse
            lines.append(f"{card} v(xdut.xcol{bit}.q{row})={q} "
                         f"v(xdut.xcol{bit}.qb{row})={qb}")
    return lines


def expect_lines(stimulus):
    lines = []
    for index, address, word, timed in stimulus.expect:
        flag = "timed" if timed else "untimed"
        lines.append(f"echo \"expect read {stimulus.edge_ns(index):.4f} {address} "
                     f"{word:04x} {flag}\"")
    return lines


def save_list(extra=()):
    nodes = ["v(clk)", "v(ready)", "v(xdut.se)"]
    nodes += [f"v(dout{bit})" for bit in range(BITS)]
    nodes += list(extra)
    return nodes


def bitline_nodes():
    nodes = []
    for bit in range(BITS):
        nodes += [f"v(xdut.xcol{bit}.bl)", f"v(xdut.xcol{bit}.blb)"]
    return nodes


def macro_rw():
    stimulus = Stimulus()
    stimulus.reset()

    # Write each word over its complement and read it straight back.
    for address in range(ROWS):
        stimulus.write(address, stored_word(address))
        stimulus.read(address, stored_word(address))

    # Read in reverse, so every address also follows its complement.
    for address in reversed(range(ROWS)):
        stimulus.read(address, stored_word(address))

    nodes = save_list()
    lines = header("macro_rw: 16 words written over their complements and read back")
    lines += drivers(stimulus, stimulus.clock_pwl()) + [""] + macro_instance()
    lines += ["", "* every cell starts at the complement of the bit written to it"]
    lines += cell_ic(lambda row: ~stored_word(row) & MASK)
    lines += [
        "",
        ".control",
        "save " + " ".join(nodes),
        f"tran 20p {stimulus.stop_ns():.1f}n 0 {MAX_STEP}",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata waves.txt " + " ".join(nodes),
    ]
    lines += expect_lines(stimulus)
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def macro_read(netlist_path):
    # Start ready, as after a completed reset, to keep the run short
    stimulus = Stimulus()

    # Set dout to the complement first, then alternate rows 0 and 15.
    stimulus.read(15, ~READ_WORD & MASK, timed=False)
    for _ in range(2):
        stimulus.read(0, READ_WORD)
        stimulus.read(15, ~READ_WORD & MASK)

    def row_word(row):
        if row == 0:
            return READ_WORD
        if row == 15:
            return ~READ_WORD & MASK
        return stored_word(row)

    nodes = save_list(bitline_nodes())
    lines = header("macro_read: alternate reads of rows 0 and 15, access time and split")
    lines += drivers(stimulus, stimulus.clock_pwl()) + [""] + macro_instance()
    lines += ["", "* sequencer ready after a completed reset"]
    lines += sequencer_ic(netlist_path, READY_STATE)
    lines += ["", "* row 0 holds the word, row 15 its complement"]
    lines += cell_ic(row_word)
    lines += [
        "",
        ".control",
        "save " + " ".join(nodes),
        f"tran 20p {stimulus.stop_ns():.1f}n 0 {MAX_STEP}",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata waves.txt " + " ".join(nodes),
    ]
    lines += expect_lines(stimulus)
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def macro_power(netlist_path):
    # Start ready, as after a completed reset, to keep the run short
    stimulus = Stimulus()
    first = len(stimulus.cycles)

    # Alternate a write and a read of word 0, flipping its data each write.
    word = READ_WORD
    for _ in range(5):
        stimulus.write(0, word)
        stimulus.read(0, word)
        word = ~word & MASK
    last = len(stimulus.cycles)

    # Average over the last eight whole cycles.
    start_ns = stimulus.edge_ns(last - 8)
    stop_ns = stimulus.edge_ns(last)
    stimulus.idle(1)

    nodes = save_list(["v(vdd)", "i(vdd)"])
    lines = header("macro_power: alternating reads and writes of opposite data")
    lines += drivers(stimulus, stimulus.clock_pwl()) + [""] + macro_instance()
    lines += ["", "* sequencer ready after a completed reset"]
    lines += sequencer_ic(netlist_path, READY_STATE)
    lines += ["", "* word 0 starts at the complement of its first write"]
    lines += cell_ic(lambda row: ~READ_WORD & MASK if row == 0 else stored_word(row))
    lines += [
        "",
        ".control",
        "save " + " ".join(nodes),
        f"tran 20p {stimulus.stop_ns():.1f}n 0 {MAX_STEP}",
        f"meas tran supply_current avg i(vdd) from={start_ns:.4f}n to={stop_ns:.4f}n",
        f"meas tran supply_volts avg v(vdd) from={start_ns:.4f}n to={stop_ns:.4f}n",
        "let power = -supply_current * supply_volts * 1e6",
        "echo \"power_uw = $&power\"",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata waves.txt " + " ".join(save_list()),
    ]
    lines += expect_lines(stimulus)
    lines += [".endc", ".end", ""]
    assert first < last
    return "\n".join(lines)


# Slave-latch nodes of the kit's dfrtp_1, for a stored 1 (Q is their inverse)
FLOP_ONE = {"a_1283_21#": "0", "a_1108_47#": "{vdd}"}
FLOP_ZERO = {"a_1283_21#": "{vdd}", "a_1108_47#": "0"}

# Sequencer states after a completed reset: asleep, or awake and ready
ASLEEP_STATE = {"asleep": FLOP_ONE, "ready": FLOP_ZERO,
                "reset_pipe0": FLOP_ONE, "reset_pipe1": FLOP_ONE}
READY_STATE = {"asleep": FLOP_ZERO, "ready": FLOP_ONE,
               "reset_pipe0": FLOP_ONE, "reset_pipe1": FLOP_ONE}


def flop_instances(netlist_path):
    """Instance name of the dfrtp_1 that drives each net."""
    drivers = {}
    for line in Path(netlist_path).read_text().splitlines():
        words = line.split()
        if words and words[-1] == "sky130_fd_sc_hd__dfrtp_1":
            drivers[words[-2]] = words[0]
    return drivers


def sequencer_ic(netlist_path, state):
    drivers = flop_instances(netlist_path)
    lines = []
    for net, nodes in state.items():
        if net not in drivers:
            raise SystemExit(f"gen_benches: no dfrtp_1 drives {net} in {netlist_path}")
        lines.append(".ic " + " ".join(f"v(xdut.xseq.{drivers[net]}.{node})={level}"
                                       for node, level in nodes.items()))
    return lines


class Merged:
    """Two stimuli on one clock, chosen by the deck parameter pattern."""

    def __init__(self, first, second):
        assert len(first.cycles) == len(second.cycles)
        assert first.pauses == second.pauses
        self.first, self.second = first, second

    def pwl(self, pin):
        first = dict(self.first.pwl(pin))
        second = dict(self.second.pwl(pin))
        points = []
        for time in sorted(set(first) | set(second)):
            a = self.first.level_at(pin, time)
            b = self.second.level_at(pin, time)
            if a == b:
                points.append((time, a))
            else:
                points.append((time, "{vdd*(1-pattern)}" if a else "{vdd*pattern}"))
        return points


def retention_stimulus(pattern):
    """Asleep from time 0, one power-down, wake, then read every word."""
    stimulus = Stimulus(sleep=1)
    stimulus.pause(RETENTION_SLEEP_NS)

    def word(address):
        return stored_word(address) if pattern == 0 else ~stored_word(address) & MASK

    if pattern == 0:
        # Wake by sleep sampled low, reads once ready is up
        stimulus.cycle(sleep=0)
        stimulus.idle(WAKE_EDGES)
        wake = ("clk", stimulus.edge_ns(0))
    else:
        # Wake by a reset asserted during sleep, held over one edge
        stimulus.cycle(sleep=0, rst_n=0)
        stimulus.idle(RESET_WAKE_EDGES)
        wake = ("rst_n", stimulus.edge_ns(1) - PERIOD_NS / 2)
    for address in range(ROWS):
        stimulus.read(address, word(address))
    stimulus.idle(1)
    return stimulus, wake


def macro_retention(netlist_path):
    runs = [retention_stimulus(0), retention_stimulus(1)]
    # Pad the shorter schedule so both share one clock
    length = max(len(run[0].cycles) for run in runs)
    for stimulus, _ in runs:
        stimulus.idle(length - len(stimulus.cycles))
    merged = Merged(runs[0][0], runs[1][0])
    stop_ns = runs[0][0].stop_ns()
    sleep_end_ns = RETENTION_SLEEP_NS + START_NS - PERIOD_NS

    nodes = save_list(["v(xdut.vdda)", "v(rst_n)", "i(vdd)"])
    lines = header("macro_retention: 10 us power-downs from the settled sleep state, "
                   "pattern then complement")
    lines += [".param pattern=0", ""]
    lines += drivers(merged, runs[0][0].clock_pwl()) + [""] + macro_instance()
    lines += ["", "* sequencer asleep after a completed reset"]
    lines += sequencer_ic(netlist_path, ASLEEP_STATE)
    lines += ["", "* cells hint their state to the operating point, which settles vdda",
              "* with the switch off; pattern 1 stores the complement"]
    lines += cell_ic(lambda row: stored_word(row), pattern_param="pattern", card=".nodeset")
    lines += ["", "* dout starts at the complement of the first word read after wake"]
    first_word = stored_word(0)
    for bit in range(BITS):
        one = bit_of(first_word, bit)
        # pattern 0 reads first_word first, so dout starts at its complement
        hold = f"{{vdd*(pattern == {one})}}"
        hold_b = f"{{vdd*(pattern == {1 - one})}}"
        lines.append(f".ic v(xdut.xcol{bit}.xsa.hold)={hold} v(xdut.xcol{bit}.xsa.hold_b)={hold_b}")
    lines += ["", ".control"]
    for index, (stimulus, wake) in enumerate(runs, start=1):
        if index > 1:
            lines += [f"alterparam pattern = {index - 1}", "reset"]
        lines += [
            "save " + " ".join(nodes),
            f"tran 100p {stop_ns:.1f}n 0 {RETENTION_MAX_STEP}",
            f"meas tran vdda_start{index} find v(xdut.vdda) at=1n",
            f"meas tran vdda_end{index} find v(xdut.vdda) at={sleep_end_ns:.4f}n",
            f"meas tran supply{index} avg i(vdd) from=1u to={sleep_end_ns:.4f}n",
            f"let vdda_start{index}_mv = vdda_start{index} * 1e3",
            f"let vdda_end{index}_mv = vdda_end{index} * 1e3",
            f"let iret{index} = -supply{index} * 1e6",
            f"echo \"vdda_start{index}_mv = $&vdda_start{index}_mv\"",
            f"echo \"vdda_end{index}_mv = $&vdda_end{index}_mv\"",
            f"echo \"iret_ua = $&iret{index}\"",
            "set wr_singlescale",
            "set wr_vecnames",
            f"wrdata waves_{index}.txt " + " ".join(n for n in nodes if not n.startswith("i(")),
            f"echo \"expect retention {index} wake {wake[0]} {wake[1]:.4f}\"",
        ]
        for cycle, address, word, _ in stimulus.expect:
            lines.append(f"echo \"expect retention {index} read {stimulus.edge_ns(cycle):.4f} "
                         f"{address} {word:04x}\"")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def main():
    here = Path(__file__).resolve().parent
    netlist = here.parent / "build" / "rtl" / "sram_sequencer.spice"
    for name, text in (("macro_rw", macro_rw()), ("macro_read", macro_read(netlist)),
                       ("macro_power", macro_power(netlist)),
                       ("macro_retention", macro_retention(netlist))):
        (here / f"{name}.sp").write_text(text)
        print(f"wrote benches/{name}.sp")


if __name__ == "__main__":
    main()
