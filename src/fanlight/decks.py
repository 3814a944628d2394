import re
from pathlib import Path

from fanlight import kit
from fanlight.errors import InputError

INCLUDE = re.compile(r"""\.(inc\w*|lib)\s+['"]?([^'"\s]+)""", re.IGNORECASE)
IBIAS = re.compile(r"(?im)^(\.param\b.*?\bibias_scale\s*=\s*)(\S+)")
# a list taken from a variable, ( $&only ) say, is not a listing of the deck's settings
SETTINGS = re.compile(r"(?im)^(set\s+settings\s*=\s*\()([^$)\n]*)(\))")


def deck_lines(path, root, parents=()):
    path = Path(path)
    try:
        text = path.read_text(errors="replace")
    except FileNotFoundError:
        where = f" (included by {parents[-1]})" if parents else ""
        raise InputError(path, "(file)", f"not found{where}") from None
    except OSError as error:
        raise InputError(path, "(file)", f"cannot be read: {error}") from None
    lines = [line.strip() for line in text.split("\n")]
    if not parents and lines and not lines[0].startswith("."):
        lines = lines[1:]
    text = "\n".join(re.sub(r"\s+(\$\s|;).*", "", line) for line in lines if line and line[0] != "*")
    for line in text.replace("\n+", " ").split("\n"):
        match = INCLUDE.match(line)
        if not match:
            if line.lower() not in ("", ".end"):
                yield line
            continue
        if match[1].lower() == "lib":
            raise InputError(path, line, "a bench loads no models of its own; the header gives them")
        name = match[2]
        other = path.parent / name if (path.parent / name).exists() else Path(root) / name
        if other not in (*parents, path):
            yield from deck_lines(other, root, (*parents, path))


def instantiated(lines):
    names, control = [], False
    for line in lines:
        if not line.strip():
            continue
        first = line.split()[0].lower()
        control = first == ".control" or control and first != ".endc"
        if not control and first.startswith("x"):
            words = re.split(r"(?i)\s+(?:params:|\S+\s*=)", line)[0].split()
            names.append(words[-1])
    return names


SUBCKT = re.compile(r"^\.subckt\s+(\S+).*?^\.ends\b[^\n]*\n?", re.MULTILINE | re.DOTALL | re.IGNORECASE)


def bench_cells(path, name, lines, library, netlist_of):
    """The subcircuits of the library cells' netlists that a deck reaches, each after the ones that it
    instantiates. A netlist may define more than its cell, as the integrator's defines integrator_amp."""
    ordered, texts, read = [], {}, set()

    def load(cell):
        if cell in read:
            return
        read.add(cell)
        path = netlist_of(cell)
        try:
            text = path.read_text()
        except FileNotFoundError:
            raise InputError(path, "(file)", "not found; make netlist writes it") from None
        blocks = {match.group(1): match.group(0) for match in SUBCKT.finditer(text)}
        # a netlist without its cell's subcircuit is passed on whole, for ngspice to refuse
        blocks.setdefault(cell, text)
        for block, body in blocks.items():
            texts.setdefault(block, body)

    def visit(cell):
        if cell in ordered:
            return
        if cell in library:
            load(cell)
        inner = [word for word in instantiated(texts[cell].splitlines())
                 if (word in library or word in texts) and word != cell]
        for other in inner:
            visit(other)
        ordered.append(cell)

    for cell in dict.fromkeys(word for word in instantiated(lines) if word in library):
        visit(cell)
    if not ordered:
        raise InputError(path, "(file)", f"instantiates none of the cells {', '.join(library)}")
    return "".join([f"* the cells of bench {name}\n"] + [texts[cell] + "\n" for cell in ordered])


def header(crossing, seed=None):
    """The models, seed, temperature and supply of a deck, with the kit's mismatch sections when a sample's seed
    is given."""
    # the kit has diode corners at tt, ss and ff only, so the skewed processes take dio_tt as signoff does
    diode = crossing.process if crossing.process in ("ss", "ff") else "tt"
    sections = {"MOSlv": f"mos_{crossing.process}", "MOShv": f"mos_{crossing.process}", "RES": "res_typ",
                "CAP": f"cap_{crossing.cap}", "HBT": "hbt_typ"}
    lines = [kit.corner_line(name, section, seed is not None) for name, section in sections.items()]
    # cornerDIO.lib has no mismatch sections, so a sample keeps the plain diode corner as signoff writes it
    lines.append(kit.corner_line("DIO", f"dio_{diode}"))
    lines += [f".include {kit.models() / 'sg13g2_bondpad.lib'}", f".option seed={seed or 1} ", f".temp {crossing.temp}",
              f".param vdd={crossing.vdd}"]
    return "\n".join(lines) + "\n"


def settings_of(body):
    """The settings listed by each `set settings = ( ... )` line of a deck body."""
    return [tuple(match[2].split()) for match in SETTINGS.finditer(body)]


def deck(bench, crossing, settings=None, seed=None):
    body = bench.body
    title = crossing.title
    if crossing.ibias != 1:
        body = IBIAS.sub(lambda match: f"{match[1]}{crossing.ibias:g}", body, count=1)
    if settings is not None and tuple(settings) != tuple(bench.settings):
        body, count = SETTINGS.subn(lambda match: f"{match[1]} {' '.join(settings)} {match[3]}", body, count=1)
        if count != 1:
            raise ValueError(f"bench {bench.name} has no settings line to run {' '.join(settings)} alone")
        title += f", settings {' '.join(settings)}"
    if seed is not None:
        title += f", sample {seed}"
    # ngspice takes the last .param of a name, and forgets one defined twice unless more follow, as in signoff
    spare = ".param " + " ".join(f"signoff_spare{n}=0" for n in range(100))
    text = "\n".join([".include cells.spice", body, f".param vdd={crossing.vdd}", spare])
    return f"* run at {title}\n{header(crossing, seed)}{text}\n.end\n"
