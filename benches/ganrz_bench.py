"""Deck pieces shared by the command benches: the array's connections, the trim search and ngspice runs."""

import pathlib
import re
import subprocess

ROOT = pathlib.Path(__file__).resolve().parent.parent
CELLS = 8
BITS = 5
MID_CODE = 16
PERIOD = 2e-9


class BenchError(RuntimeError):
    """A simulation failed or printed something that cannot be read."""


def nodes(prefix, count, suffix=""):
    return " ".join(f"{prefix}{index}{suffix}" for index in range(count - 1, -1, -1))


def trim_node(cell, bit):
    return f"trim{BITS * cell + bit}"


def array_ports(swp="swp", swn="swn", sel="sel"):
    """SWP7..0 SWN7..0 SEL7..0 TRIM39..0 in the array's order."""
    trims = " ".join(trim_node(cell, bit) for cell in range(CELLS - 1, -1, -1) for bit in range(BITS - 1, -1, -1))
    return f"{nodes(swp, CELLS)} {nodes(swn, CELLS)} {nodes(sel, CELLS)} {trims}"


def lo_source():
    """The LO through 50 ohm and a board DC block, onto the node lo."""
    return ["VLO los 0 sin(0 {lo_emf} 500meg 0.5n 0 0)", "RLO los lob 50", "CLO lob lo {lo_dc_block}"]


def park_at_crest(max_step=None, by_alter=False):
    """Control lines: G's crest from a short transient, then G held there and the array parked.

    by_alter also sets VPARK, RPARK and VPARKC at once, so the circuit needs no reset before the search.
    """
    lines = [f"tran 20p 40n{f' 0 {max_step}' if max_step else ''}", "meas tran crest max v(g) from=34n to=40n",
             "echo \"crest_v = $&crest\"", "alterparam vpark = $&crest", "alterparam rpark = 1e-3", "alterparam park = 1"]
    if by_alter:
        lines += ["alter vpark dc = $&crest", "alter rpark = 1e-3", *supply_variable(), "alter vparkc dc = $supply"]
    return lines


def pattern_sources():
    """The -3 dBFS fs/4 pattern 6,2,2,6 on d0..d7 through 50 ohm: cells 0 and 1 on, 2 to 5 toggling, 6 and 7 off."""
    lines = []
    for cell in range(CELLS):
        if cell < 2:
            source = "{vdd}"
        elif cell < 6:
            source = "pulse(0 {vdd} {clock_delay+2n} 100p 100p 7.9n 16n)"
        else:
            source = "0"
        lines += [f"VD{cell} d{cell}s 0 {source}", f"RD{cell} d{cell}s d{cell} 50"]
    return lines


def trim_sources(codes=None):
    """Trim bits as parameters t<cell>_<bit>, set to the given codes (default: code 16)."""
    codes = codes or [MID_CODE] * CELLS
    params = " ".join(f"t{cell}_{bit}={(codes[cell] >> bit) & 1}" for cell in range(CELLS) for bit in range(BITS))
    lines = [f".param {params}"]
    lines += [f"VT{cell}_{bit} {trim_node(cell, bit)} 0 {{t{cell}_{bit}*vdd}}" for cell in range(CELLS) for bit in range(BITS)]
    return lines


def array_extracted(netlist):
    """Whether the array is an extraction (one flat subcircuit) rather than the schematic's row of unit cells."""
    body = re.search(r"(?ims)^\.subckt\s+ganrz_array\b.*?^\.ends\b", netlist)
    if not body:
        raise BenchError("the netlist has no ganrz_array")
    text = re.sub(r"\n\+", " ", body[0])
    models = [[word for word in line.split() if "=" not in word][-1].lower()
              for line in text.splitlines()[1:] if line[:1].lower() == "x"]
    return "ganrz_cell" not in models


def without_mismatch(header):
    """Whether the corner's header leaves the kit's mismatch switch off."""
    return re.search(r"(?im)^\.param\s+MC_MM_SWITCH\s*=\s*0\s*$", header) is not None


def merge_fingers(netlist):
    """The netlist with the array's parallel fingers written as one device with m, and the count merged.

    Fingers that share all four nets, the model and every size but the diffusion areas become one
    instance, with each net's diffusion area and perimeter shared out evenly. Without mismatch every
    finger of such a group carries the same current, so the circuit is unchanged. With mismatch it is
    not, because m shares one draw among the copies, so callers merge only for a corner without it.
    """
    text = re.sub(r"\n\+", " ", netlist)
    body = re.search(r"(?ims)^\.subckt\s+ganrz_array\b.*?^\.ends\b", text)
    if not body:
        raise BenchError("the netlist has no ganrz_array")
    lines = body[0].splitlines()
    groups, kept, fingers = {}, [], 0
    for line in lines[1:-1]:
        words = line.split()
        if line[:1].lower() != "x" or len(words) < 6 or "=" in "".join(words[1:6]):
            kept.append(line)
            continue
        fingers += 1
        drain, gate, source, bulk, model = words[1:6]
        sizes = dict(word.lower().split("=", 1) for word in words[6:])
        diffusion = {key: float(sizes.pop(key, 0)) for key in ("ad", "as", "pd", "ps")}
        copies = float(sizes.pop("m", 1))
        first, second = sorted((drain, source))
        key = (first, gate, second, bulk, model, tuple(sorted(sizes.items())))
        group = groups.setdefault(key, {"copies": 0.0, first: [0.0, 0.0], second: [0.0, 0.0]})
        group["copies"] += copies
        for net, area, perimeter in ((drain, "ad", "pd"), (source, "as", "ps")):
            group[net][0] += diffusion[area] * copies
            group[net][1] += diffusion[perimeter] * copies
    merged = []
    for index, ((first, gate, second, bulk, model, sizes), group) in enumerate(groups.items()):
        copies = group["copies"]
        share = 2 if first == second else 1
        (drain_area, drain_perimeter), (source_area, source_perimeter) = group[first], group[second]
        words = [f"XMERGED{index}", first, gate, second, bulk, model, *(f"{name}={value}" for name, value in sizes),
                 f"ad={drain_area / copies / share:.6g}", f"as={source_area / copies / share:.6g}",
                 f"pd={drain_perimeter / copies / share:.6g}", f"ps={source_perimeter / copies / share:.6g}",
                 f"m={copies:g}"]
        merged.append(" ".join(words))
    array = "\n".join([lines[0], *kept, *merged, lines[-1]])
    return text[:body.start()] + array + text[body.end():], fingers, len(merged)


def cell_node(array, name, node, flat):
    """A node inside one of the array's cells: array.name.node on the schematic, array.name_node once extracted flat."""
    return f"{array}.{name}_{node}" if flat else f"{array}.{name}.{node}"


def offset_devices(array, gate, offsets, reference, flat):
    """Extra trim units beside chosen cells, standing in for a seeded mismatch (counts in LSB units)."""
    lines = []
    for cell, units in list(enumerate(offsets)) + [("ref", reference)]:
        if units:
            name = "ref" if cell == "ref" else f"c{cell}"
            lines.append(f"XOFFSET_{name} {cell_node(array, 'x' + name, 'n1', flat)} {gate} 0 0 "
                         f"sky130_fd_pr__nfet_01v8 W=0.42 L=1 m={units} AD=0.1218 AS=0.1218 PD=1.42 PS=1.42")
    return lines


def supply_variable():
    """Control lines that keep VDD's value in the variable supply, for alter, which takes numbers only.

    A vector made by let lives in the current plot and is lost at the next analysis, a variable is not.
    """
    return ["let supply = @vdd[dc]", "set supply = $&supply"]


def search_control(array, flat, select_param="sel{cell}", before_op=(), after_op=(), select_sources=None):
    """The FSM's search unrolled into ngspice control lines: MSB first, a bit kept while CAL sits above CALREF.

    after_op lines follow every trial's operating point, with {cell} and {bit} filled in. Without
    select_sources every trial reloads the circuit. With it, nothing is reloaded: a trial sets the trim
    sources by alter, and a cell is selected by setting the named sources, {name: (selected, idle)} in
    units of VDD. The circuit must then already hold the parked state, as park_at_crest(by_alter=True)
    leaves it. The parameters follow by alterparam in both cases, so a later reset keeps the codes.
    """
    fast = select_sources is not None

    def trim_bit(cell, bit, value):
        lines = [f"alterparam t{cell}_{bit} = {value}"]
        if fast:
            lines.append(f"alter vt{cell}_{bit} dc = {'$supply' if value else 0}")
        return lines

    def select(cell, chosen):
        lines = [f"alterparam {select_param.format(cell=cell)} = {int(chosen)}"]
        for name, levels in (select_sources or {}).items():
            lines += [f"let level = {levels[0 if chosen else 1]} * $supply", f"alter {name.format(cell=cell)} dc = $&level"]
        return lines

    # a save list only ends at a reset, and the operating points need nodes that an earlier run left out
    lines = ["save all", *supply_variable()] if fast else []
    for cell in range(CELLS):
        lines += select(cell, True)
        for bit in range(BITS):
            lines += trim_bit(cell, bit, int(bit == BITS - 1))
        for bit in range(BITS - 1, -1, -1):
            if bit != BITS - 1:
                lines += trim_bit(cell, bit, 1)
            lines += [*([] if fast else ["reset"]), *before_op, "op",
                      f"echo \"n1_c{cell}_b{bit} = $&v({cell_node(array, f'xc{cell}', 'n1', flat)})\"",
                      "let margin = (v(cal) - v(calref)) * 1e3",
                      f"echo \"margin_mv_c{cell}_b{bit} = $&margin\"",
                      "let keep = v(cal) gt v(calref)",
                      f"echo \"keep_c{cell}_b{bit} = $&keep\"",
                      *(line.format(cell=cell, bit=bit) for line in after_op),
                      "if keep = 0", *trim_bit(cell, bit, 0), "end"]
        lines += select(cell, False)
    return lines


def codes_from(log):
    """The codes the search kept, read back from its keep_c<cell>_b<bit> lines."""
    codes = []
    for cell in range(CELLS):
        code = 0
        for bit in range(BITS - 1, -1, -1):
            found = re.findall(rf"(?m)^keep_c{cell}_b{bit} = (\S+)\s*$", log)
            if len(found) != 1 or found[0] not in ("0", "1"):
                raise BenchError(f"no single decision for cell {cell}, bit {bit}: {found}")
            code += int(found[0]) << bit
        codes.append(code)
    return codes


def run(folder, name, lines):
    """Write a deck and run ngspice on it in the folder; the log, or BenchError when ngspice failed."""
    (folder / f"{name}.sp").write_text("\n".join(lines) + "\n")
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    trouble = re.search(r"(?m)^\s*(Error|ERROR|Fatal)\b.*|Timestep too small.*|simulation\(s\) aborted|no such vector.*", log)
    if done.returncode != 0 or trouble:
        raise BenchError(f"ngspice failed on {name}.sp: {trouble[0] if trouble else f'exit code {done.returncode}'}")
    return log


def figure(log, name):
    """The one value printed as 'name = number'."""
    found = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)", log)
    if len(found) != 1:
        raise BenchError(f"expected one figure {name}, found {len(found)}")
    try:
        return float(found[0])
    except ValueError:
        raise BenchError(f"{name} is not a number: {found[0]}") from None
