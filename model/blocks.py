"""Block decks of the model bench and the parsing of their ngspice output."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import gen_benches  # noqa: E402

COLUMNS = 16
ROWS = 16
SPLIT_REF_MV = 400.0
SPLIT_LOW_MV = 100.0
BITLINE_AC_HZ = 10e6

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3,
            "meg": 1e6, "g": 1e9, "t": 1e12}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)$")


class BlockError(Exception):
    pass


def spice_number(text):
    """Value of a SPICE number with an optional scale suffix (4.00f, 1e-15, 10meg)."""
    match = NUMBER.match(text.strip())
    if not match:
        raise BlockError(f"not a number: {text!r}")
    value, suffix = float(match.group(1)), match.group(2).lower()
    if not suffix:
        return value
    for name in sorted(SUFFIXES, key=len, reverse=True):
        if suffix.startswith(name):
            return value * SUFFIXES[name]
    raise BlockError(f"unknown scale in {text!r}")


def read_figures(text, names):
    """Figures printed as "name = number" in an ngspice log, each exactly once."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match or match.group(1) not in names:
            continue
        name = match.group(1)
        if name in found:
            raise BlockError(f"{name} printed twice")
        try:
            value = float(match.group(2))
        except ValueError:
            raise BlockError(f"{name} is not a number: {match.group(2)!r}") from None
        if not math.isfinite(value):
            raise BlockError(f"{name} is {match.group(2)}")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise BlockError("not printed: " + ", ".join(missing))
    return found


# Netlist reading

def subckt_lines(netlist_text, name):
    """Lines of one subcircuit, .subckt to .ends, continuation lines joined."""
    joined = []
    for line in netlist_text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    inside = None
    for line in joined:
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == name:
            inside = [line]
        elif inside is not None:
            inside.append(line)
            if words[0].lower() == ".ends":
                return inside
    raise BlockError(f"no subcircuit {name} in the netlist")


def subckt_names(text):
    return {line.split()[1] for line in text.splitlines()
            if line.lower().startswith(".subckt") and len(line.split()) > 1}


def net_capacitance(lines, net):
    """Sum of every capacitor on net in farads, couplings taken to ground."""
    total = 0.0
    for line in lines:
        words = line.split()
        if len(words) < 4 or words[0][0].lower() != "c":
            continue
        if net in (words[1], words[2]):
            value = next((word for word in words[3:] if "=" not in word), None)
            if value is None:
                raise BlockError(f"capacitor without a value: {line!r}")
            total += spice_number(value)
    return total


def stub_capacitors(macro_text):
    """The macro's wire estimates, {net: farads}, from its generated netlist."""
    stubs = {}
    for line in subckt_lines(macro_text, "sram16x16"):
        words = line.split()
        if words and words[0][0].lower() == "c" and len(words) >= 4:
            stubs[words[1]] = stubs.get(words[1], 0.0) + spice_number(words[3])
    if not stubs:
        raise BlockError("the macro netlist holds no wire capacitors")
    return stubs


def sequencer_netlist(netlist):
    """The sequencer subcircuit of the netlist alone, in a file beside it."""
    path = Path(netlist).parent / "sram_sequencer_only.spice"
    path.write_text("\n".join(subckt_lines(Path(netlist).read_text(), "sram_sequencer")) + "\n")
    return path


def deck_start(title, header, netlist):
    return [title, f".include {header}", f".include {netlist}", ""]


def femto(farads):
    return f"{farads * 1e15:.4f}f"


# Sequencer, row driver and se_delay

def row_path_deck(header, netlist, vdd):
    """Clock pin to wordline on a write of row 0, to rd_go and se on a read of it,
    and the bitline split at se on the extracted column.

    The wordline is timed at 90 % of VDD, where the access devices carry
    their full read current, and on the write, where se never cuts it, so
    that a sense enable that comes too early still leaves an edge to time.
    Column 0 is the extracted column, so its bitlines integrate the cell
    current over the simulated wordline until se; the other fifteen are
    their devices and extracted wire.
    """
    netlist_text = Path(netlist).read_text()
    column = subckt_lines(netlist_text, "column")
    stubs = stub_capacitors((ROOT / "macro" / "sram16x16.sp").read_text())

    stimulus = gen_benches.Stimulus(gen_benches.FAST_PERIOD_NS)
    stimulus.read(15, ~gen_benches.READ_WORD & gen_benches.MASK, timed=False)
    stimulus.write(0, gen_benches.READ_WORD)
    stimulus.read(0, gen_benches.READ_WORD)

    address = " ".join(f"addr{bit}" for bit in range(4))
    data_in = " ".join(f"din{bit}" for bit in range(COLUMNS))
    data_q = " ".join(f"din_q{bit}" for bit in range(COLUMNS))
    pd_a = " ".join(f"pd_a{bit}" for bit in range(4))
    pd_b = " ".join(f"pd_b{bit}" for bit in range(4))
    wordlines = " ".join(f"wl{row}" for row in range(ROWS))

    lines = deck_start("row_path: clock pin to wordline, rd_go and se, and the split on the "
                       "extracted column", header, netlist)
    lines += [probe_column(netlist_text)]
    lines += ["vdd vdd 0 {vdd}", "vddb vddb 0 {vdd}", ""]
    lines += gen_benches.drivers(stimulus, stimulus.clock_pwl()) + [""]
    lines += [
        "* sequencer, row decoder and se_delay as in the macro; the sequencer",
        "* starts ready, which disables the detector, so vdda_ok is tied low",
        f"xseq clk rst_n cs we sleep 0 {address} {data_in} {pd_a} {pd_b} wl_en pre_n sa_pre_n "
        f"wen rd_go {data_q} sleep_q vdda_sense ready vdd 0 sram_sequencer",
        f"xdec {pd_a} {pd_b} wl_en se {wordlines} vdd 0 row_decoder",
        "xsed rd_go se vdd 0 se_delay",
        "",
        "* wire estimates of the macro",
    ]
    nets = ({f"pd_a{bit}" for bit in range(4)} | {f"pd_b{bit}" for bit in range(4)}
            | {f"din_q{bit}" for bit in range(COLUMNS)}
            | {"wl_en", "pre_n", "sa_pre_n", "se", "wen", "rd_go", "sleep_q"})
    for net, farads in sorted(stubs.items()):
        if net in nets:
            lines.append(f"cstub_{net} {net} 0 {femto(farads)}")

    # Column 0, extracted, with its bitlines brought out
    _, ports, connect = column_connections(
        netlist_text, **{f"wl{row}": f"wl{row}" for row in range(ROWS)},
        pre_n="pre_n", sa_pre_n="sa_pre_n", se="se", din="din_q0", wen="wen", dout="dout0")
    lines += ["", "* column 0, extracted",
              f"xcol0 {' '.join(connect[port] for port in ports)} bl0 blb0 column_probe",
              "xload0 0 dout0 0 0 vdd vdd load_q0 sky130_fd_sc_hd__dfxtp_1"]
    if "dout0" in stubs:
        lines.append(f"cstub_dout0 dout0 0 {femto(stubs['dout0'])}")
    start = {row: gen_benches.stored_word(row) for row in range(ROWS)}
    start |= {0: ~gen_benches.READ_WORD & gen_benches.MASK,
              15: ~gen_benches.READ_WORD & gen_benches.MASK}
    for row, word in sorted(start.items()):
        one = word & 1
        lines.append(f".ic v(xcol0.q{row})={'{vdd}' if one else '0'} "
                     f"v(xcol0.qb{row})={'0' if one else '{vdd}'}")

    # Loads of the other fifteen columns: their own devices, and the
    # extracted wire of each line taken from the drawn column.
    others = COLUMNS - 1
    lines += ["", "* column wires, extracted, the other fifteen columns"]
    for row in range(ROWS):
        lines.append(f"cwire_wl{row} wl{row} 0 {femto(others * net_capacitance(column, f'wl{row}'))}")
    for net in ("pre_n", "sa_pre_n", "se", "wen"):
        lines.append(f"cwire_{net} {net} 0 {femto(others * net_capacitance(column, net))}")
    din_wire = net_capacitance(column, "din")
    for bit in range(1, COLUMNS):
        lines.append(f"cwire_din_q{bit} din_q{bit} 0 {femto(din_wire)}")

    lines += ["", "* column devices on the control lines, bitlines held precharged"]
    for bit in range(1, COLUMNS):
        lines += [
            f"xpre{bit} vdd vdd pre_n vdd precharge",
            f"xwd{bit} vdd vdd din_q{bit} wen vdd 0 write_driver",
            f"xsa{bit} vdd 0 se sa_pre_n sa_out{bit} vdd 0 sense_amp",
        ]
    lines += ["", "* cells on the two wordlines that rise"]
    cell_ic = []
    for row in (0, 15):
        for bit in range(1, COLUMNS):
            lines.append(f"xcell{row}_{bit} vdd vdd wl{row} q{row}_{bit} qb{row}_{bit} vdd 0 bitcell")
            cell_ic.append(f".ic v(q{row}_{bit})=0 v(qb{row}_{bit})={{vdd}}")
    lines += cell_ic

    # Take the flop names from the netlist that is simulated
    lines += ["", "* sequencer ready after a completed reset"]
    lines += [line.replace("v(xdut.xseq.", "v(xseq.")
              for line in gen_benches.sequencer_ic(sequencer_netlist(netlist),
                                                   gen_benches.READY_STATE)]

    half = vdd / 2
    lines += ["", *gen_benches.READ_TOLERANCE]
    lines += [
        "",
        ".control",
        "save v(clk) v(wl0) v(rd_go) v(se) v(bl0) v(blb0)",
        f"tran 10p {stimulus.stop_ns():.1f}n 0 {gen_benches.MAX_STEP}",
        f"meas tran t_clk_write when v(clk)={half} rise=2",
        f"meas tran t_wl when v(wl0)={0.9 * vdd} rise=1",
        f"meas tran t_clk_read when v(clk)={half} rise=3",
        f"meas tran t_rdgo when v(rd_go)={half} rise=2",
        f"meas tran t_se when v(se)={half} rise=2",
        f"meas tran bl_se find v(bl0) when v(se)={half} rise=2",
        f"meas tran blb_se find v(blb0) when v(se)={half} rise=2",
        "let clk_wl_ns = (t_wl - t_clk_write) * 1e9",
        "let clk_rdgo_ns = (t_rdgo - t_clk_read) * 1e9",
        "let se_delay_ns = (t_se - t_rdgo) * 1e9",
        f"let split_mv = ({'bl_se - blb_se' if gen_benches.READ_WORD & 1 else 'blb_se - bl_se'}) * 1e3",
        "echo \"clk_wl_ns = $&clk_wl_ns\"",
        "echo \"clk_rdgo_ns = $&clk_rdgo_ns\"",
        "echo \"se_delay_ns = $&se_delay_ns\"",
        "echo \"split_mv = $&split_mv\"",
        "rusage everything",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


# Cell read current

def cell_read_deck(header, netlist):
    """Current of a cell storing 0 into its precharged bitline, wordline full on."""
    lines = deck_start("cell_read: read current of a cell from a precharged bitline",
                       header, netlist)
    lines += [
        "vdd vdd 0 {vdd}",
        "",
        "* bitlines held at the precharge level, current read on bl",
        "vbl bl 0 {vdd}",
        "vblb blb 0 {vdd}",
        "",
        "* wordline through a kit buffer",
        "vwl_in wl_in 0 pwl(0 0 0.5n 0 0.6n {vdd})",
        "xwl wl_in 0 0 vdd vdd wl sky130_fd_sc_hd__buf_2",
        "",
        "xcell bl blb wl q qb vdd 0 bitcell",
        ".ic v(q)=0 v(qb)={vdd}",
        "",
        ".control",
        "tran 5p 3n",
        "meas tran i_bl avg i(vbl) from=2n to=3n",
        "meas tran q_level max v(q) from=2n to=3n",
        "let i_read_ua = -i_bl * 1e6",
        "let q_mv = q_level * 1e3",
        "echo \"i_read_ua = $&i_read_ua\"",
        "echo \"q_mv = $&q_mv\"",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


# Bitline capacitance of the extracted column

def probe_column(netlist_text):
    """The extracted column with bl and blb brought out as ports."""
    lines = subckt_lines(netlist_text, "column")
    words = lines[0].split()
    ports = words[2:]
    if "bl" in ports or "blb" in ports:
        raise BlockError("the column already has bitline ports")
    body = "\n".join(lines[1:])
    for net in ("bl", "blb"):
        if not re.search(rf"\s{net}(\s|$)", body, re.MULTILINE):
            raise BlockError(f"the extracted column has no net {net}")
    return "\n".join([" ".join(["*", "column with its bitlines as ports"]),
                      " ".join([".subckt", "column_probe", *ports, "bl", "blb"]), body, ""])


def column_connections(netlist_text, **signals):
    """The extracted column, its ports, and their nets: wordlines low, precharge off."""
    column = subckt_lines(netlist_text, "column")
    ports = column[0].split()[2:]
    connect = {f"wl{row}": "0" for row in range(ROWS)}
    connect |= {"pre_n": "vdd", "din": "0", "wen": "0", "dout": "dout", "vdd": "vdd",
                "vdda": "vdd", "vss": "0"} | signals
    missing = [port for port in ports if port not in connect]
    if missing:
        raise BlockError("unexpected column ports: " + ", ".join(missing))
    return column, ports, connect


def bitline_deck(header, netlist):
    """Small-signal capacitance of bl on the extracted column at the precharge level."""
    netlist_text = Path(netlist).read_text()
    column, ports, connect = column_connections(netlist_text, sa_pre_n="0", se="0")

    lines = deck_start("bitline_cap: bitline capacitance of the extracted column", header, netlist)
    lines += [probe_column(netlist_text)]
    lines += [
        "vdd vdd 0 {vdd}",
        "",
        "* wordlines low, precharge off, sense amplifier precharged and not enabled",
        f"xcol {' '.join(connect[port] for port in ports)} bl blb column_probe",
        "vprobe bl 0 dc {vdd} ac 1",
        "vblb blb 0 dc {vdd}",
    ]
    for row in range(ROWS):
        lines.append(f".nodeset v(xcol.q{row})=0 v(xcol.qb{row})={{vdd}}")
    lines += [
        "",
        ".control",
        f"ac lin 1 {BITLINE_AC_HZ:g} {BITLINE_AC_HZ:g}",
        f"let c_bl_ff = -imag(i(vprobe)) / (2 * pi * {BITLINE_AC_HZ:g}) * 1e15",
        "echo \"c_bl_ff = $&c_bl_ff\"",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


# Sense amplifier resolve time

def sense_amp_deck(header, netlist, vdd):
    """se to latch decision and to dout on the extracted column, at two splits.

    The column's own bitlines are split from the precharge level, and se comes
    from se_delay with the load of the other fifteen columns and the decoder.
    bl falls by the split, so the amplifier reads 0 and dout starts high.
    """
    netlist_text = Path(netlist).read_text()
    column, ports, connect = column_connections(netlist_text, sa_pre_n="sa_pre_n", se="se")
    stubs = stub_capacitors((ROOT / "macro" / "sram16x16.sp").read_text())
    se_wire = (COLUMNS - 1) * net_capacitance(column, "se") + stubs.get("se", 0.0)
    pd_lines = " ".join(["0"] * 8)
    wordlines = " ".join(f"wl_off{row}" for row in range(ROWS))

    half = vdd / 2
    lines = deck_start("sense_amp_resolve: se to decision and to dout against the split",
                       header, netlist)
    lines += [probe_column(netlist_text)]
    lines += [
        f".param split={SPLIT_REF_MV / 1e3}",
        "vdd vdd 0 {vdd}",
        "",
        "* bitlines split from the precharge level through a cell-like source",
        "vsplit_bl split_bl 0 pwl(0 {vdd} 1n {vdd} 1.3n {vdd - split})",
        "vsplit_blb split_blb 0 {vdd}",
        "rsplit_bl split_bl bl 5k",
        "rsplit_blb split_blb blb 5k",
        "",
        f"xcol {' '.join(connect[port] for port in ports)} bl blb column_probe",
        "xload 0 dout 0 0 vdd vdd load_q sky130_fd_sc_hd__dfxtp_1",
        "cstub_dout dout 0 " + femto(stubs.get("dout0", 0.0)),
        "",
        "* latch released, then se from se_delay once the split has settled",
        "vpre_in pre_in 0 pwl(0 0 1n 0 1.1n {vdd})",
        "vgo_in go_in 0 pwl(0 0 2.1n 0 2.2n {vdd})",
        "xbuf_pre pre_in 0 0 vdd vdd sa_pre_n sky130_fd_sc_hd__buf_2",
        "xbuf_go go_in 0 0 vdd vdd rd_go sky130_fd_sc_hd__buf_4",
        "xsed rd_go se vdd 0 se_delay",
        "",
        "* se load of the other columns and the decoder",
        f"cwire_se se 0 {femto(se_wire)}",
        f"xdec {pd_lines} 0 se {wordlines} vdd 0 row_decoder",
    ]
    for bit in range(1, COLUMNS):
        lines.append(f"xsa{bit} vdd 0 se sa_pre_n sa_out{bit} vdd 0 sense_amp")
    lines += [
        "",
        "* dout starts high",
        ".ic v(xcol.xsa_hold)={vdd} v(xcol.xsa_hold_b)=0",
        "",
        ".control",
    ]
    for name, split_mv in (("ref", SPLIT_REF_MV), ("low", SPLIT_LOW_MV)):
        lines += [
            f"alterparam split = {split_mv / 1e3}",
            "reset",
            "tran 2p 5n 0 5p",
            f"meas tran t_se when v(se)={half} rise=1",
            "let latch_split = v(xcol.xsa_out) - v(xcol.xsa_out_b)",
            f"meas tran t_latch when latch_split={half} rise=1",
            f"meas tran t_dout when v(dout)={half} fall=1",
            "meas tran dout_end find v(dout) at=4.9n",
            f"let resolve_{name}_ns = (t_latch - t_se) * 1e9",
            f"let dout_{name}_ns = (t_dout - t_latch) * 1e9",
            f"let dout_end_{name}_mv = dout_end * 1e3",
            f"echo \"resolve_{name}_ns = $&resolve_{name}_ns\"",
            f"echo \"dout_{name}_ns = $&dout_{name}_ns\"",
            f"echo \"dout_end_{name}_mv = $&dout_end_{name}_mv\"",
            "destroy all",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def offset_deck(header, netlist):
    """benches/sa_offset.sp as it stands, with the corner's models and cells."""
    text = (ROOT / "benches" / "sa_offset.sp").read_text().splitlines()
    if not text or text[0].startswith("."):
        raise BlockError("benches/sa_offset.sp does not start with a title line")
    return "\n".join([text[0], f".include {header}", f".include {netlist}", *text[1:], ""])


def wake_detector_deck(header, netlist):
    """benches/wake_detector.sp as it stands, with the corner's models and cells."""
    text = (ROOT / "benches" / "wake_detector.sp").read_text().splitlines()
    if not text or text[0].startswith("."):
        raise BlockError("benches/wake_detector.sp does not start with a title line")
    return "\n".join([text[0], f".include {header}", f".include {netlist}", *text[1:], ""])


# Parameters from the block figures

def split_start_ns(row_path, cell, bitline):
    """Clock pin to the start of a bitline discharge at the full read current
    that gives the row path's split at its se.

    The model's split grows from there at the cell's read current over the
    bitline capacitance, so it equals the extracted column's split when se
    fires at the row path's time, and follows se when the chain moves it.
    """
    clock_to_se = row_path["clk_rdgo_ns"] + row_path["se_delay_ns"]
    slope_mv_per_ns = 1000.0 * cell["i_read_ua"] / bitline["c_bl_ff"]
    return clock_to_se - row_path["split_mv"] / slope_mv_per_ns


def model_parameters(row_path, cell, bitline, sense, offset):
    resolve_ref = sense["resolve_ref_ns"]
    resolve_low = sense["resolve_low_ns"]
    for name, figures, key in (("I_READ_UA", cell, "i_read_ua"), ("C_BL_FF", bitline, "c_bl_ff")):
        if not figures[key] > 0:
            raise BlockError(f"{name} = {figures[key]:g}, must be positive")
    parameters = {
        "T_CLK_WL_NS": row_path["clk_wl_ns"],
        "T_WL_SPLIT_NS": split_start_ns(row_path, cell, bitline),
        "T_CLK_RDGO_NS": row_path["clk_rdgo_ns"],
        "T_SE_DELAY_NS": row_path["se_delay_ns"],
        "I_READ_UA": cell["i_read_ua"],
        "C_BL_FF": bitline["c_bl_ff"],
        "OFFSET_MV": offset["offset_mv"],
        "SPLIT_REF_MV": SPLIT_REF_MV,
        "T_RESOLVE_NS": resolve_ref,
        "TAU_SA_NS": (resolve_low - resolve_ref) / math.log(SPLIT_REF_MV / SPLIT_LOW_MV),
        "T_DOUT_NS": sense["dout_ref_ns"],
    }
    for name in ("T_CLK_WL_NS", "T_CLK_RDGO_NS", "T_SE_DELAY_NS", "I_READ_UA", "C_BL_FF",
                 "T_RESOLVE_NS", "T_DOUT_NS"):
        if not parameters[name] > 0:
            raise BlockError(f"{name} = {parameters[name]:g}, must be positive")
    if parameters["TAU_SA_NS"] < 0:
        raise BlockError(f"the latch resolves a {SPLIT_LOW_MV:g} mV split sooner than "
                         f"{SPLIT_REF_MV:g} mV (TAU_SA_NS = {parameters['TAU_SA_NS']:g})")
    return parameters


def run_ngspice(deck_text, folder, name):
    """Write and simulate one deck in folder; the log's text, or BlockError."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise BlockError(f"ngspice exited with {result.returncode} on {deck}")
    for line in log.splitlines():
        if re.match(r"^\s*error\b", line, re.IGNORECASE) or "simulation(s) aborted" in line:
            raise BlockError(f"ngspice error in {deck}: {line.strip()}")
    return log
