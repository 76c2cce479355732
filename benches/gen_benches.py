#!/usr/bin/env python3
"""Whole-macro testbenches of sram16x16."""

import re
from pathlib import Path

SDC = Path(__file__).resolve().parent.parent / "flow" / "constraint.sdc"

ROWS = 16
BITS = 16
EDGE_NS = 0.15
START_NS = 5.0
MAX_STEP = "100p"

# Clock periods: 50 MHz for power, and the fastest clock the pattern benches
# hold at ss (a 5 ns high phase for a whole read, a 5 ns low phase for the
# precharge after clk_d2 falls).
POWER_PERIOD_NS = 20.0
FAST_PERIOD_NS = 10.0

# Eight words and their complements, so the 16 words are distinct.
BASE_WORDS = [0xA5C3, 0x3C96, 0x0FF0, 0x5A69, 0xC3A5, 0x6996, 0xF00F, 0x9C36]
READ_WORD = 0xA5C3
MASK = (1 << BITS) - 1

INPUTS = (["cs", "we", "sleep", "rst_n"] + [f"addr{bit}" for bit in range(4)]
          + [f"din{bit}" for bit in range(BITS)])

# The power-down, and the wake. The first read is requested at every edge
# from the wake on, and the macro serves it at the first edge that finds ready
# high, so each corner shows its own number of edges. At the fast clock the
# wake by sleep is served at the second or third edge and the wake by reset
# at the fourth after release, so each has one request to spare.
RETENTION_SLEEP_NS = 10000.0
RETENTION_MAX_STEP = "1u"
WAKE_REQUESTS = 4
RESET_REQUESTS = 5

# Slow clock of the wake bench, with a short sleep from the settled state.
# The read must be served at the second edge after the wake edge, so two
# requests decide it.
SLOW_PERIOD_NS = 1000.0
SLOW_SLEEP_NS = 2000.0
SLOW_REQUESTS = 2


# The split at se grows by about 4 mV a picosecond at ss, and at the default
# truncation-error tolerance (7) the 100 ps step leaves the clock-to-wordline
# and clock-to-se times of the row path about 0.1 ns late. At 1 they come
# within 10 ps of a 10 ps step for about 1.6 times the CPU, so the benches
# that time the read, and the retention benches whose first read after wake
# races the wordline against se, use it.
READ_TOLERANCE = [
    "* truncation-error tolerance for picosecond timing of the read",
    ".option trtol=1",
]


def input_timing(path=SDC):
    """Setup and hold of the inputs at the clk pin, in ns, as the constraints state them."""
    text = Path(path).read_text()
    values = {}
    for name in ("input_setup", "input_hold"):
        found = re.findall(rf"^set {name} (-?\d+(?:\.\d+)?)\s*$", text, re.M)
        if len(found) != 1:
            raise SystemExit(f"gen_benches: {path} sets {name} {len(found)} times, not once")
        values[name] = float(found[0])
    return values["input_setup"], values["input_hold"]


INPUT_SETUP_NS, INPUT_HOLD_NS = input_timing()


def stored_word(address):
    word = BASE_WORDS[address // 2]
    return word if address % 2 == 0 else ~word & MASK


def bit_of(word, bit):
    return (word >> bit) & 1


class Stimulus:
    """Cycle-by-cycle input values, typed out as PWL sources.

    The inputs change as a SoC's rising-edge flops drive them, a hold time
    after each edge. With window set, each value is valid only from the setup
    time before its edge to the hold time after it. Every input takes the
    complement of the value just sampled a hold time after the edge, so a
    value that repeats is restored only a setup time before the next edge,
    and din keeps the last written word through reads and idle cycles so
    that its bits repeat. rst_n is asynchronous and changes at the falling
    edge, clear of the rising ones.
    """

    def __init__(self, period_ns, window=False, **initial):
        self.period_ns = period_ns
        self.window = window
        self.cycles = []
        self.periods = []
        self.expect = []
        self.pauses = {}
        self.initial = initial

    def defaults(self):
        return {"cs": 0, "we": 0, "sleep": 0, "rst_n": 1, "addr": 0, "din": 0}

    def cycle(self, period_ns=None, **pins):
        values = self.defaults()
        if self.window and self.cycles:
            values["din"] = self.cycles[-1]["din"]
        values.update(pins)
        self.cycles.append(values)
        self.periods.append(period_ns or self.period_ns)
        return len(self.cycles) - 1

    def idle(self, count, period_ns=None, **pins):
        for _ in range(count):
            self.cycle(period_ns, **pins)

    def write(self, address, word):
        self.cycle(cs=1, we=1, addr=address, din=word)

    def read(self, address, word, timed=True, period_ns=None):
        index = self.cycle(period_ns, cs=1, we=0, addr=address)
        self.expect.append((index, address, word, timed))

    def pause(self, length_ns):
        """Stop the clock low for length_ns before the next cycle."""
        index = len(self.cycles)
        self.pauses[index] = self.pauses.get(index, 0.0) + length_ns

    def edge_ns(self, index):
        paused = sum(length for start, length in self.pauses.items() if start <= index)
        return START_NS + sum(self.periods[:index]) + paused

    def change_ns(self, index):
        """Time at which the inputs of cycle index take their value."""
        if self.window or index == 0:
            return self.edge_ns(index) - INPUT_SETUP_NS
        return self.edge_ns(index - 1) + INPUT_HOLD_NS

    def reset_ns(self, index):
        """rst_n changes at the falling edge before the edge of cycle index, clear of any rising edge."""
        before = self.periods[index - 1] if index > 0 else self.periods[0]
        return self.edge_ns(index) - before / 2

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
        """PWL points of an input, each change centred on its time as the clock's edges are."""
        points = []
        level = None
        if self.initial:
            level = self.pin_levels(self.defaults() | self.initial)[pin]
            points.append((0.0, level))

        def change(when, new):
            nonlocal level
            if level is None:
                points.append((0.0, new))
            elif new != level:
                points.append((when - EDGE_NS / 2, level))
                points.append((when + EDGE_NS / 2, new))
            level = new

        for index, values in enumerate(self.cycles):
            new = self.pin_levels(values)[pin]
            if pin == "rst_n":
                change(self.reset_ns(index), new)
                continue
            if self.window and index > 0:
                change(self.edge_ns(index - 1) + INPUT_HOLD_NS, 1 - level)
            change(self.change_ns(index), new)
        return points

    def clock_pwl(self):
        points = [(0.0, 0)]
        for index, period in enumerate(self.periods):
            rise = self.edge_ns(index)
            fall = rise + period / 2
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
             f"{data_out} ready vdd vdd_array 0 sram16x16", "",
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
        "* macro supplies, core and array, and the bench's own driver supply",
        "vdd vdd 0 {vdd}",
        "vdd_array vdd_array 0 {vdd}",
        "vddb vddb 0 {vdd}",
        "",
    ]


def cell_ic(words):
    """Initial state of the cells of the rows in words, both nodes of each cell.

    With q alone set, the operating point of the macro on the extracted column
    missed direct convergence and took about 350 iterations of gmin stepping;
    with both nodes set it converges in about 70. Every .ic node costs time in
    every iteration, so only the rows in words are set.
    """
    lines = []
    for row, word in sorted(words.items()):
        for bit in range(BITS):
            one = bit_of(word, bit)
            q, qb = ("{vdd}", "0") if one else ("0", "{vdd}")
            lines.append(f".ic v(xdut.xcol{bit}.q{row})={q} v(xdut.xcol{bit}.qb{row})={qb}")
    return lines


def retention_cells(pattern):
    """The low node of every cell held at ground in the operating point, the high node hinted.

    The hint on the high node sits near the settled vdda of every corner
    (0.56 to 0.71 of VDD). With hints alone, the mismatch draws at ss sent
    the operating point into gmin stepping, which released them and left
    cells at their metastable point with vdda 0.11 V low. The low node of a
    retaining cell sits at ground, so holding it there leaves the settled
    level of vdda to the clamp and the leakage.
    """
    lines = []
    for row in range(ROWS):
        for bit in range(BITS):
            high, low = ("q", "qb") if bit_of(stored_word(row), bit) != pattern else ("qb", "q")
            lines.append(f".nodeset v(xdut.xcol{bit}.{high}{row})={{0.6*vdd}}")
            lines.append(f".ic v(xdut.xcol{bit}.{low}{row})=0")
    return lines


def start_lines(words):
    """Rows whose starting words the measurement checks in the operating point."""
    return [f"echo \"expect start {row} {word:04x}\"" for row, word in sorted(words.items())]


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


def cell_nodes():
    nodes = []
    for row in range(ROWS):
        for bit in range(BITS):
            nodes += [f"v(xdut.xcol{bit}.q{row})", f"v(xdut.xcol{bit}.qb{row})"]
    return nodes


def cell_check(label, time_ns, words):
    """Every cell's q less qb at time_ns, and the words that the rows must hold."""
    lines = []
    for row in range(ROWS):
        for bit in range(BITS):
            name = f"cell{label}_{row}_{bit}"
            lines.append(f"let {name}_diff = v(xdut.xcol{bit}.q{row}) - v(xdut.xcol{bit}.qb{row})")
            lines.append(f"meas tran {name} find {name}_diff at={time_ns:.4f}n")
    lines += [f"echo \"expect cells {label} {time_ns:.4f} {row} {word:04x}\""
              for row, word in sorted(words.items())]
    return lines


def bitline_nodes():
    nodes = []
    for bit in range(BITS):
        nodes += [f"v(xdut.xcol{bit}.bl)", f"v(xdut.xcol{bit}.blb)"]
    return nodes


def step_nodes():
    """Predecode, wordline enable, precharge and the two rows that macro_read selects."""
    nodes = [f"v(xdut.pd_{group}{bit})" for group in "ab" for bit in range(4)]
    return nodes + ["v(xdut.wl_en)", "v(xdut.pre_n)", "v(xdut.wl0)", "v(xdut.wl15)"]


def control(stimulus, nodes, measures=(), written=None):
    lines = [
        "",
        ".control",
        "save " + " ".join(nodes),
        f"tran 20p {stimulus.stop_ns():.1f}n 0 {MAX_STEP}",
    ]
    lines += list(measures)
    lines += [
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata waves.txt " + " ".join(written or nodes),
    ]
    lines += expect_lines(stimulus)
    return lines


def macro_rw(netlist_path):
    # Start ready, as after a completed reset, at the fast clock, with every
    # input valid only from the setup time before each edge to the hold time
    # after it
    stimulus = Stimulus(FAST_PERIOD_NS, window=True)

    # Write each complement pair, then read each word after a write of the
    # other. Words 2k and 2k+1 are complements on the same columns, so every
    # read follows a write that left each bitline pair split the other way.
    # Word 2k is written twice, the second time just before the read of 2k+1.
    for even in range(0, ROWS, 2):
        odd = even + 1
        stimulus.write(even, stored_word(even))
        stimulus.write(odd, stored_word(odd))
        stimulus.read(even, stored_word(even))
        stimulus.write(even, stored_word(even))
        stimulus.read(odd, stored_word(odd))

    # Check every cell once the last read is over, so a write that reached
    # another row shows.
    words = {row: stored_word(row) for row in range(ROWS)}
    checks = cell_check(1, stimulus.stop_ns() - 1.0, words) + ["rusage everything"]

    start = {row: ~stored_word(row) & MASK for row in range(ROWS)}
    lines = header("macro_rw: complement pairs written, each word read after a write of the other")
    lines += drivers(stimulus, stimulus.clock_pwl()) + [""] + macro_instance()
    lines += ["", "* sequencer ready after a completed reset"]
    lines += sequencer_ic(netlist_path, READY_STATE)
    lines += ["", "* every cell starts at the complement of the bit written to it"]
    lines += cell_ic(start)
    inputs = [f"v({pin})" for pin in INPUTS if pin != "rst_n"]
    written = inputs + ["v(xdut.xseq.latch_open)", "v(xdut.xseq.data_open)"]
    lines += control(stimulus, save_list(cell_nodes() + written), checks, save_list(written))
    lines += start_lines(start)
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def macro_read(netlist_path):
    # Start ready, as after a completed reset, at the fast clock
    stimulus = Stimulus(FAST_PERIOD_NS)

    # Set dout to the complement first, then alternate rows 0 and 15.
    stimulus.read(15, ~READ_WORD & MASK, timed=False)
    for _ in range(2):
        stimulus.read(0, READ_WORD)
        stimulus.read(15, ~READ_WORD & MASK)

    # Set the rows that are never selected too, because the operating point
    # can leave an unset cell at its metastable point.
    start = {row: stored_word(row) for row in range(ROWS)} | {0: READ_WORD, 15: ~READ_WORD & MASK}
    lines = header("macro_read: alternate reads of rows 0 and 15, access time and split")
    lines += drivers(stimulus, stimulus.clock_pwl()) + [""] + macro_instance()
    lines += ["", "* sequencer ready after a completed reset"]
    lines += sequencer_ic(netlist_path, READY_STATE)
    lines += ["", "* row 0 holds the word, row 15 its complement, the others the pattern"]
    lines += cell_ic(start)
    lines += ["", *READ_TOLERANCE]
    lines += control(stimulus, save_list(bitline_nodes() + step_nodes())) + start_lines(start)
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def power_deck(netlist_path, title, stimulus, start):
    """Average power of both macro supplies over the last eight whole cycles."""
    last = len(stimulus.cycles)
    start_ns = stimulus.edge_ns(last - 8)
    stop_ns = stimulus.edge_ns(last)
    measures = [
        f"meas tran core_current avg i(vdd) from={start_ns:.4f}n to={stop_ns:.4f}n",
        f"meas tran array_current avg i(vdd_array) from={start_ns:.4f}n to={stop_ns:.4f}n",
        f"meas tran supply_volts avg v(vdd) from={start_ns:.4f}n to={stop_ns:.4f}n",
        "let power = -(core_current + array_current) * supply_volts * 1e6",
        "echo \"power_uw = $&power\"",
    ]
    nodes = save_list(["v(vdd)", "i(vdd)", "i(vdd_array)"])
    lines = header(title)
    lines += drivers(stimulus, stimulus.clock_pwl()) + [""] + macro_instance()
    lines += ["", "* sequencer ready after a completed reset"]
    lines += sequencer_ic(netlist_path, READY_STATE)
    lines += ["", "* cells of the rows that the pattern uses, and the others at the pattern"]
    lines += cell_ic(start)
    lines += control(stimulus, nodes, measures, save_list()) + start_lines(start)
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def macro_power(netlist_path):
    # Start ready, as after a completed reset
    stimulus = Stimulus(POWER_PERIOD_NS)

    # Alternate a write and a read of word 0, flipping its data each write.
    word = READ_WORD
    for _ in range(5):
        stimulus.write(0, word)
        stimulus.read(0, word)
        word = ~word & MASK

    start = {row: stored_word(row) for row in range(ROWS)} | {0: ~READ_WORD & MASK}
    return power_deck(netlist_path, "macro_power: alternating reads and writes of opposite data",
                      stimulus, start)


def macro_power_words(netlist_path):
    # Start ready, as after a completed reset
    stimulus = Stimulus(POWER_PERIOD_NS)

    # Write word 0 with 5555 and AAAA in turn and read words 1 and 2 between
    # the writes, so every write flips 16 cells, every read flips 16 dout bits
    # and the address changes at every edge.
    for _ in range(3):
        stimulus.write(0, 0x5555)
        stimulus.read(1, 0xAAAA)
        stimulus.write(0, 0xAAAA)
        stimulus.read(2, 0x5555)

    start = {row: stored_word(row) for row in range(ROWS)} | {0: 0xAAAA, 1: 0xAAAA, 2: 0x5555}
    return power_deck(netlist_path, "macro_power_words: writes of word 0 between reads of words 1 and 2",
                      stimulus, start)


# The kit latch's storage node, which Q follows
LATCH_NODE = "a_560_47#"

# Slave-latch storage node of each kit flop; Q follows it
FLOP_NODES = {
    "sky130_fd_sc_hd__dfrtp_1": "a_1108_47#",
    "sky130_fd_sc_hd__dfrtp_2": "a_1108_47#",
    "sky130_fd_sc_hd__dfrtp_4": "a_1108_47#",
    "sky130_fd_sc_hd__dfstp_1": "a_1032_413#",
    "sky130_fd_sc_hd__dfstp_2": "a_1028_413#",
    "sky130_fd_sc_hd__dfstp_4": "a_1028_413#",
}

# Sequencer states after a completed reset, awake and ready or asleep. Every
# flop is set, because the operating point can leave an unset one between the
# rails (read_active at 0.62 V at ss).
IDLE_FLOPS = {"reset_pipe0": 1, "reset_pipe1": 1, "active": 0, "write_active": 0,
              "read_active": 0, "sense_active": 0,
              "pd_a0": 1, "pd_a1": 0, "pd_a2": 0, "pd_a3": 0,
              "pd_b0": 1, "pd_b1": 0, "pd_b2": 0, "pd_b3": 0}
READY_STATE = {"asleep": 0, "ready": 1} | IDLE_FLOPS
ASLEEP_STATE = {"asleep": 1, "ready": 0} | IDLE_FLOPS


def sequencer_lines(netlist_path):
    """Lines of the sram_sequencer subcircuit, without the kit cells the file also carries."""
    text = Path(netlist_path).read_text()
    block = re.search(r"^\.subckt\s+sram_sequencer\s.*?^\.ends", text, re.M | re.S | re.I)
    if not block:
        raise SystemExit(f"gen_benches: {netlist_path} holds no .subckt sram_sequencer")
    return block.group(0).splitlines()


def flop_instances(netlist_path, names=()):
    """Instance name and cell of the kit flop that drives each net.
    A flop whose output net is not among names is also found through the
    kit buffers that follow it, as where the flow has buffered a flop.
    """
    drivers = {}
    buffers = {}
    for line in sequencer_lines(netlist_path):
        words = line.split()
        if words and words[-1] in FLOP_NODES:
            drivers[words[-2]] = (words[0], words[-1])
        elif words and re.fullmatch(r"sky130_fd_sc_hd__(clk)?buf_\d+", words[-1]):
            buffers[words[1]] = words[-2]
    for net in [net for net in drivers if net not in names]:
        follow = net
        while follow in buffers and follow not in names:
            follow = buffers[follow]
        if follow in names and follow not in drivers:
            drivers[follow] = drivers.pop(net)
    return drivers


def sequencer_ic(netlist_path, state):
    drivers = flop_instances(netlist_path, state)
    if set(drivers) != set(state):
        raise SystemExit(f"gen_benches: the flops of {netlist_path} drive "
                         f"{', '.join(sorted(drivers))}, not {', '.join(sorted(state))}")
    lines = []
    for net, level in state.items():
        instance, cell = drivers[net]
        lines.append(f".ic v(xdut.xseq.{instance}.{FLOP_NODES[cell]})={level_text(level)}")

    # The data latches stay closed until a write, so the operating point can
    # leave them between the rails; reset left them holding din, which is low
    latches = data_latches(netlist_path)
    if len(latches) != BITS:
        raise SystemExit(f"gen_benches: {netlist_path} has {len(latches)} data latches, not {BITS}")
    for instance in latches:
        lines.append(f".ic v(xdut.xseq.{instance}.{LATCH_NODE})=0")
    return lines


def data_latches(netlist_path):
    """Instance names of the kit latches that drive din_q."""
    found = []
    for line in sequencer_lines(netlist_path):
        words = line.split()
        if words and words[-1] == "sky130_fd_sc_hd__dlxtp_1" and re.fullmatch(r"din_q\d+", words[-2]):
            found.append(words[0])
    return found


def retention_stimulus(pattern, period_ns=FAST_PERIOD_NS, sleep_ns=RETENTION_SLEEP_NS,
                       requests=None):
    """Asleep from time 0, one power-down, wake, the first read and a write.

    Pattern 0 is woken by sleep and pattern 1 by reset. The wake and the read
    requests run at period_ns, the write and the cell check at the fast clock.
    """
    stimulus = Stimulus(FAST_PERIOD_NS, sleep=1)
    stimulus.pause(sleep_ns)

    def word(address):
        return stored_word(address) if pattern == 0 else ~stored_word(address) & MASK

    if pattern == 0:
        # Wake by sleep sampled low
        wake_edge = stimulus.cycle(period_ns, sleep=0)
        wake = ("clk", stimulus.edge_ns(wake_edge))
    else:
        # Wake by a reset asserted during sleep, held over one edge
        stimulus.cycle(period_ns, sleep=0, rst_n=0)
        wake = ("rst_n", stimulus.reset_ns(1))

    # Request the first read until well after ready must have risen, then
    # write word 1 over its complement into cells that carry their mismatch,
    # and leave one idle cycle before every cell is checked
    first = []
    if requests is None:
        requests = WAKE_REQUESTS if pattern == 0 else RESET_REQUESTS
    for _ in range(requests):
        first.append(stimulus.cycle(period_ns, cs=1, we=0, addr=0))
    stimulus.write(1, ~word(1) & MASK)
    stimulus.idle(1)
    words = {row: word(row) for row in range(ROWS)} | {1: ~word(1) & MASK}
    return stimulus, words, wake, [(index, 0, word(0)) for index in first]


def macro_retention(netlist_path, pattern, period_ns=FAST_PERIOD_NS, sleep_ns=RETENTION_SLEEP_NS,
                    requests=None, title=None):
    """One power-down from the settled sleep state: the pattern, or its complement.

    Each pattern is a deck of its own, because the node held low in the
    operating point differs between them. The supply currents are averaged
    only over the full power-down.
    """
    stimulus, words, wake, first = retention_stimulus(pattern, period_ns, sleep_ns, requests)
    index = pattern + 1
    stop_ns = stimulus.stop_ns()
    sleep_end_ns = stimulus.change_ns(0) - 5.0
    # Cells are checked at the end of the idle cycle after the write, with
    # the wordline off and vdda back at VDD.
    check_ns = stop_ns - 1.0

    nodes = save_list(["v(xdut.vdda)", "v(rst_n)", "v(xdut.vdda_ok)", "v(xdut.wl_en)"])
    kind = "pattern, woken by sleep" if pattern == 0 else "complement, woken by reset"
    power_down = f"{sleep_ns / 1000:g} us power-down"
    lines = header(title or f"macro_retention: {power_down} from the settled sleep state, {kind}")
    lines += drivers(stimulus, stimulus.clock_pwl()) + [""] + macro_instance()
    lines += ["", "* sequencer asleep after a completed reset"]
    lines += sequencer_ic(netlist_path, ASLEEP_STATE)
    lines += ["", "* cells set for the operating point, which settles vdda with the switch off"]
    lines += retention_cells(pattern)
    # The column is simulated extracted, where the sense amplifier's hold net
    # is the flat net xsa_hold (xsa.hold on the schematic). ngspice refuses an
    # .ic on a net that does not exist, so a run on the schematic column stops
    # here rather than starting from an unset dout.
    lines += ["", "* dout starts at the complement of the first word read after wake",
              "* (hold net of the extracted column's sense amplifier)"]
    first_word = words[0]
    for bit in range(BITS):
        lines.append(f".ic v(xdut.xcol{bit}.xsa_hold)={level_text(1 - bit_of(first_word, bit))}")

    # The 1 us maximum step leaves the step through the accesses to the
    # truncation error alone, which at the default tolerance took 0.2 ns
    # steps through a wordline that se cuts 0.4 ns after it starts to rise.
    lines += ["", *READ_TOLERANCE]
    lines += [
        "",
        ".control",
        "save " + " ".join(nodes + ["i(vdd)", "i(vdd_array)"] + cell_nodes()),
        f"tran 100p {stop_ns:.1f}n 0 {RETENTION_MAX_STEP}",
        f"meas tran vdda_start{index} find v(xdut.vdda) at=1n",
        f"meas tran vdda_end{index} find v(xdut.vdda) at={sleep_end_ns:.4f}n",
        f"let vdda_start{index}_mv = vdda_start{index} * 1e3",
        f"let vdda_end{index}_mv = vdda_end{index} * 1e3",
        f"echo \"vdda_start{index}_mv = $&vdda_start{index}_mv\"",
        f"echo \"vdda_end{index}_mv = $&vdda_end{index}_mv\"",
    ]

    # Average the supplies from 1 us on, when the edges of the operating
    # point have died away, to the end of the sleep.
    if sleep_ns == RETENTION_SLEEP_NS:
        lines += [
            f"meas tran core{index} avg i(vdd) from=1u to={sleep_end_ns:.4f}n",
            f"meas tran array{index} avg i(vdd_array) from=1u to={sleep_end_ns:.4f}n",
            f"let iret{index} = -array{index} * 1e6",
            f"let isleep{index} = -(core{index} + array{index}) * 1e6",
            f"echo \"iret_ua = $&iret{index}\"",
            f"echo \"isleep_ua = $&isleep{index}\"",
        ]
    lines += [
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata waves_{index}.txt " + " ".join(nodes),
        f"echo \"expect retention {index} wake {wake[0]} {wake[1]:.4f}\"",
    ]
    for cycle, address, word in first:
        lines.append(f"echo \"expect retention {index} request {stimulus.edge_ns(cycle):.4f} "
                     f"{address} {word:04x}\"")
    lines += cell_check(index, check_ns, words)
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def macro_wake_slow(netlist_path):
    """The pattern woken by sleep at a 1 us clock after a short sleep from the settled state.

    Trapezoidal integration rang on the sequencer's flops in the long clock
    phases and raised ready with no clock edge, also with 5 ns steps, so this
    deck integrates with Gear.
    """
    text = macro_retention(netlist_path, 0, SLOW_PERIOD_NS, SLOW_SLEEP_NS, SLOW_REQUESTS,
                           "macro_wake_slow: wake by sleep and the first read at a 1 us clock")
    return text.replace("\n.control\n", "\n.options method=gear\n\n.control\n", 1)


def main():
    here = Path(__file__).resolve().parent
    netlist = here.parent / "build" / "flow" / "sram_sequencer.spice"
    for name, text in (("macro_rw", macro_rw(netlist)), ("macro_read", macro_read(netlist)),
                       ("macro_power", macro_power(netlist)),
                       ("macro_power_words", macro_power_words(netlist)),
                       ("macro_retention", macro_retention(netlist, 0)),
                       ("macro_retention_complement", macro_retention(netlist, 1)),
                       ("macro_wake_slow", macro_wake_slow(netlist))):
        (here / f"{name}.sp").write_text(text)
        print(f"wrote benches/{name}.sp")


if __name__ == "__main__":
    main()
