import re

# GEOMETRY
# The kit's cards set no junction parameters, so BSIM-CMG's defaults apply (circuits/README.md).
W_FIN = 6.5e-9      # fin width (tfin of the kit's cards; the ASAP7 kit's paper gives 6.5 nm)
FIN_PITCH = 27e-9   # fin pitch (fpitch of the cards); the junctions of neighbouring fins are apart
GATE_PITCH = 54e-9  # contacted gate pitch of the kit's paper
GATE_LENGTH = 21e-9  # gate length of the kit's paper, the l of every minimum device here
L_SD = GATE_PITCH - GATE_LENGTH  # 33 nm of diffusion between two gates

# ONE REGION OF ONE FIN
AREA_FIN = W_FIN * L_SD          # one region of one fin
SIDE_FIN = 2 * L_SD              # its perimeter away from the gates
END_FIN = 2 * L_SD + W_FIN       # the same at a diffusion break, with the fin's cut end

SHARED = "shared"
END = "end"

RAILS = {"vdd", "vss", "0", "gnd"}

DEVICE = re.compile(r"^\s*(N\w+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+([np]mos_\w+)\s+(.*)$", re.IGNORECASE)
PARAMS = ("asej", "adej", "psej", "pdej")


def region(nfin, kind):
    """Area (m2) and perimeter (m) that one terminal of an nfin device owns, for its kind of region."""
    if not isinstance(nfin, int) or nfin < 1:
        raise ValueError(f"nfin must be a whole number of fins, not {nfin!r}")
    if kind == SHARED:
        return nfin * AREA_FIN / 2, nfin * SIDE_FIN / 2
    if kind == END:
        return nfin * AREA_FIN, nfin * END_FIN
    raise ValueError(f"unknown kind of region {kind!r}")


def terminal_kind(nfin, net, sd_count, gate_count, ports):
    """Which region a terminal of an nfin device on net owns.

    A device of two or more fins is drawn as an even number of fingers with its drain inside and its
    outer source regions abutting the next device on the same net, so both terminals share.  A one-fin
    device is one finger: a terminal on a rail abuts the neighbouring device's, and a terminal on an
    inner node of a stack (two source or drain terminals, no gate, not a port) is the region between
    the two gates; any other terminal ends at a diffusion break.
    """
    if nfin >= 2:
        return SHARED
    if net.lower() in RAILS:
        return SHARED
    if sd_count == 2 and gate_count == 0 and net not in ports:
        return SHARED
    return END


def parse_nfin(rest):
    match = re.search(r"\bnfin\s*=\s*(\d+)\b", rest, re.IGNORECASE)
    if not match:
        raise ValueError(f"device line has no whole nfin: {rest!r}")
    return int(match.group(1))


def missing_parameters(line):
    """The junction parameters that a transistor line lacks (empty when it is not a transistor)."""
    match = DEVICE.match(line)
    if not match:
        return []
    rest = match.group(7).split("$")[0]
    given = {key.lower() for key in re.findall(r"(\w+)\s*=", rest)}
    return [name for name in PARAMS if name not in given]


def subcircuits(text):
    """(name, ports, [(line index, device match)]) for each .subckt of a netlist's lines, and a last
    entry named None for the devices outside any subcircuit (a bench's own drivers)."""
    lines = text.splitlines()
    found = []
    top = (None, set(), [])
    current = None
    header = False
    for index, line in enumerate(lines):
        words = line.split()
        if words and words[0].lower() == ".subckt":
            if current is not None:
                raise ValueError(f"line {index + 1}: .subckt inside subcircuit {current[0]}")
            current = (words[1], {word for word in words[2:] if "=" not in word}, [])
            header = True
        elif header and words and words[0] == "+":
            current[1].update(word for word in words[1:] if "=" not in word)
        elif words and words[0].lower() == ".ends":
            if current is None:
                raise ValueError(f"line {index + 1}: .ends with no .subckt")
            found.append(current)
            current = None
            header = False
        else:
            header = False
            match = DEVICE.match(line)
            if match:
                (current or top)[2].append((index, match))
    if current is not None:
        raise ValueError(f"subcircuit {current[0]} has no .ends")
    found.append(top)
    return lines, found


def format_value(value):
    return f"{value:.4g}"


def annotate(text):
    """The netlist with the rule's four junction parameters on every transistor line that lacks them.

    A line that already carries all four keeps its values; one that carries some but not all is an error.
    """
    lines, found = subcircuits(text)
    for _name, ports, devices in found:
        sd_count, gate_count = {}, {}
        for _index, match in devices:
            drain, gate, source = match.group(2), match.group(3), match.group(4)
            for net in (drain, source):
                sd_count[net] = sd_count.get(net, 0) + 1
            gate_count[gate] = gate_count.get(gate, 0) + 1
        for index, match in devices:
            missing = missing_parameters(lines[index])
            if not missing:
                continue
            if len(missing) != len(PARAMS):
                raise ValueError(f"line {index + 1} carries only some junction parameters: {lines[index]!r}")
            nfin = parse_nfin(match.group(7))
            drain, source = match.group(2), match.group(4)
            ad, pd = region(nfin, terminal_kind(nfin, drain, sd_count[drain], gate_count.get(drain, 0), ports))
            as_, ps = region(nfin, terminal_kind(nfin, source, sd_count[source], gate_count.get(source, 0), ports))
            line = lines[index]
            body, dollar, comment = line.partition("$")
            body = body.rstrip()
            added = (f" asej={format_value(as_)} adej={format_value(ad)}"
                     f" psej={format_value(ps)} pdej={format_value(pd)}")
            lines[index] = body + added + ((" " + dollar + comment) if dollar else "")
    return "\n".join(lines) + ("\n" if text.endswith("\n") else "")


def check(text):
    """Lines (1-based numbers and texts) of transistors that lack a junction parameter."""
    bad = []
    for index, line in enumerate(text.splitlines()):
        if re.search(r"\b[np]mos_", line, re.IGNORECASE) and not line.lstrip().startswith("*") \
                and not DEVICE.match(line):
            raise ValueError(f"line {index + 1} starts a device that this rule cannot read: {line!r}")
        if missing_parameters(line):
            bad.append((index + 1, line))
    return bad
