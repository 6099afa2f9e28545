"""ngspice runs for the Capvane benches."""

import os
import pathlib
import re
import resource
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor

import numpy as np

import measure

PDK_ROOT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
OSDI = PDK_ROOT / "asap7/models/osdi/bsimcmg.osdi"
KIT_CELLS = PDK_ROOT / "asap7/netlist/asap7sc7p5t_28_R.sp"
KIT_SCHEMATICS = PDK_ROOT / "asap7/netlist/asap7sc7p5t_28_R.cdl"
ROOT = pathlib.Path(__file__).resolve().parent.parent

# The kit's extracted buffers can stall the operating point on a node that sits at a few hundred microvolts.
# A 1 Tohm shunt on every node (0.7 pA at most) lets it converge and is far below every leakage we measure.
OPTIONS = ".options rshunt=1e12"

# Transients solve with KLU, which gave the same waveforms to 1e-8 V as the default Sparse solver on a 4 ns
# slice of the tt loop deck, for 7% less CPU. KLU breaks .noise, so a deck with a noise or pole-zero analysis,
# and every deck without a transient, keeps Sparse.
KLU = ".options klu"
ANALYSIS = re.compile(r"^\s*\.?(tran|noise|pz)\b", re.MULTILINE | re.IGNORECASE)

# A bench's ngspice processes: one, or two where it has independent runs and the machine a spare core for the
# second. The sign-off already runs one bench a core, so two a bench would crowd a busy machine, and one on
# an idle one leaves a core unused. CAPVANE_JOBS, where set, overrides the choice.
JOBS_VARIABLE = "CAPVANE_JOBS"
MOST_JOBS = 2

# Lines in an ngspice log that void a run. ASAP7 runs can abort and still exit 0.
FATAL = re.compile(
    r"^\s*(error\b|.*\berror:|.*timestep too small|.*simulation\(s\) aborted|.*doAnalyses:|"
    r".*no such vector|.*could not find|.*unknown subckt|.*measure .* failed|.*failed!)",
    re.IGNORECASE,
)


class SimulationError(RuntimeError):
    pass


class Corner:
    """The corner that the sign-off command hands to a bench."""

    def __init__(self, environ=None):
        environ = os.environ if environ is None else environ
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR") if not environ.get(name)]
        if missing:
            raise SimulationError("not run by signoff: " + ", ".join(missing) + " unset")
        self.header = pathlib.Path(environ["SIGNOFF_HEADER"])
        self.netlist = pathlib.Path(environ["SIGNOFF_NETLIST"])
        self.folder = pathlib.Path(environ["SIGNOFF_DIR"])
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise SimulationError(f"{path} is missing")
        self.name = environ.get("SIGNOFF_CORNER", "")
        self.vdd = float(environ["SIGNOFF_VDD"])
        self.temp = float(environ.get("SIGNOFF_TEMP", "25"))
        self.environ = environ

    def param(self, name, default=None):
        value = self.environ.get("SIGNOFF_" + name.upper())
        if value in (None, ""):
            if default is None:
                raise SimulationError(f"parameter {name} is not set for this run")
            return default
        return float(value)


def workers(runs, environ=None, cores=None, busy=None):
    """How many ngspice processes a bench starts side by side for `runs` independent runs.

    cores defaults to the cores this process may use, and busy to the machine's load: the larger of the
    one-minute load average and the processes running now, less this one.
    """
    environ = os.environ if environ is None else environ
    given = environ.get(JOBS_VARIABLE, "").strip()
    if given:
        if not given.isdigit() or int(given) < 1:
            raise SimulationError(f"{JOBS_VARIABLE}={given!r} is not a whole number of processes")
        return max(1, min(int(given), runs))
    if runs < 2:
        return 1
    cores = len(os.sched_getaffinity(0)) if cores is None else cores
    busy = machine_load() if busy is None else busy
    spare = cores - busy
    return MOST_JOBS if spare >= MOST_JOBS else 1


def machine_load():
    """Busy cores: the one-minute load average or the processes running now, whichever is larger."""
    try:
        fields = pathlib.Path("/proc/loadavg").read_text().split()
        running = int(fields[3].split("/")[0]) - 1
    except (OSError, IndexError, ValueError):
        running = 0
    return max(os.getloadavg()[0], running)


def side_by_side(function, items):
    """[function(item) for item in items], with workers() runs at a time."""
    items = list(items)
    with ThreadPoolExecutor(max_workers=workers(len(items))) as pool:
        return list(pool.map(function, items))


def solver(deck):
    """The deck with KLU where it runs a transient and no noise or pole-zero analysis."""
    analyses = {name.lower() for name in ANALYSIS.findall(deck)}
    if "tran" not in analyses or analyses & {"noise", "pz"}:
        return deck
    title, _, rest = deck.partition("\n")
    return f"{title}\n{KLU}\n{rest}"


# Runs without mismatch simulate each cell with its parallel instances merged. A matched device is drawn as
# repeated one-fin instances so that the mismatch benches can offset each one, but without offsets the
# instances are exactly one device of their summed fins. On a line run at tt the merged netlist moved tap 0
# and tap 8 by at most 0.001 ps and took a third less CPU. The spacing and regulator offset benches flatten
# the netlists as written.
PARALLEL = re.compile(r"^([nm]\S*)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)((?:\s+\S+)*)\s*$", re.IGNORECASE)
FINS = re.compile(r"\s+nfin=(\d+)(?=\s|$)", re.IGNORECASE)


def merged_parallel(text):
    """The netlist with each subcircuit's parallel transistors of one model and size as one device.

    Two instances are parallel where their gate and bulk are the same nodes and their drain and source are the
    same nodes in either order. Their fins add up, and the first instance keeps its name and place. A device
    on a continuation line, or with a parameter that is not a plain number of fins, is left as written.
    """
    lines = text.splitlines()
    out = []
    groups = {}
    index = 0
    while index < len(lines):
        line = lines[index]
        body = line.split("$")[0].rstrip()
        following = index + 1 < len(lines) and lines[index + 1].lstrip().startswith("+")
        match = PARALLEL.match(body)
        fins = FINS.findall(body)
        if not match or following or len(fins) != 1 or "{" in body:
            if body.lower().startswith(".subckt"):
                groups = {}
            out.append(line)
            index += 1
            continue
        name, drain, gate, source, bulk, model, rest = match.groups()
        others = FINS.sub("", rest).strip().lower()
        key = (frozenset((drain.lower(), source.lower())), gate.lower(), bulk.lower(), model.lower(), others)
        if key in groups:
            position, first, total = groups[key]
            groups[key] = (position, first, total + int(fins[0]))
            out[position] = FINS.sub(f" nfin={total + int(fins[0])}", first)
        else:
            groups[key] = (len(out), body, int(fins[0]))
            out.append(body)
        index += 1
    return "\n".join(out) + "\n"


def nominal(corner, path):
    """Path of a merged_parallel copy of the netlist at path, written into the corner's folder."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise SimulationError(f"{path} is missing")
    folder = pathlib.Path(corner.folder) / "nominal"
    folder.mkdir(parents=True, exist_ok=True)
    target = folder / path.name
    text = f"* {path} with its parallel instances merged, written by benches/spicerun.py\n"
    text += merged_parallel(path.read_text())
    if not target.is_file() or target.read_text() != text:
        # Runs side by side may write the same copy, so it is replaced in one step.
        temporary = folder / f".{path.name}.{os.getpid()}.{threading.get_ident()}"
        temporary.write_text(text)
        os.replace(temporary, target)
    return target


def kit_cells(names, defined=""):
    """Kit cell subcircuits for a deck, with devices renamed for the OSDI models.

    Cells whose .subckt already stands in `defined` (the sign-off netlist) are left out, so no subcircuit is
    defined twice.
    """
    text = KIT_CELLS.read_text()
    blocks = re.findall(r"^\.subckt\s+(\S+).*?^\.ends.*?$", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    bodies = re.findall(r"(^\.subckt\s+\S+.*?^\.ends.*?$)", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    have = set(re.findall(r"^\.subckt\s+(\S+)", defined, re.MULTILINE | re.IGNORECASE))
    out = []
    for cell in names:
        if cell in have:
            continue
        chosen = [body for name, body in zip(blocks, bodies) if name == cell or name.startswith(f"PM_{cell}%")]
        if not any(name == cell for name in blocks):
            raise SimulationError(f"kit cell {cell} is not in {KIT_CELLS}")
        out.extend(chosen)
    joined = re.sub(r"^M(\S+)", r"NM\1", "\n".join(out), flags=re.MULTILINE)
    # BSIM-CMG sizes a device by its fins and takes no width
    joined = re.sub(r"^(NM.*?)\s+W=\S+", r"\1", joined, flags=re.MULTILINE | re.IGNORECASE)

    # The extraction's 10 uohm resistors make the matrix singular at 25 C, so they are raised to 10 mohm.
    return re.sub(r"^(r\S+\s+\S+\s+\S+\s+)1e-05\b", r"\g<1>0.01", joined, flags=re.MULTILINE | re.IGNORECASE)


def kit_schematic(cell):
    """A kit cell's schematic view as subcircuit CELL_sch, with the extracted view's port order.

    The bench drivers use it: the extracted buffers stall ngspice's time step at some clock edges, and a driver
    needs the cell's devices and edges, not its wiring parasitics.
    """
    text = KIT_SCHEMATICS.read_text()
    match = re.search(rf"^\.SUBCKT\s+{re.escape(cell)}\s+(.*?)$(.*?)^\.ENDS", text, re.MULTILINE | re.DOTALL)
    if not match:
        raise SimulationError(f"kit cell {cell} is not in {KIT_SCHEMATICS}")
    extracted = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+(.*?)$", KIT_CELLS.read_text(), re.MULTILINE)
    ports = extracted.group(1).split() if extracted else match.group(1).split()
    if sorted(ports) != sorted(match.group(1).split()):
        raise SimulationError(f"kit cell {cell}: its two views have different ports")
    body = re.sub(r"^M(\S+)", r"NM\1", match.group(2).strip(), flags=re.MULTILINE)
    body = re.sub(r"\s+w=\S+", "", body, flags=re.IGNORECASE)
    return f".subckt {cell}_sch {' '.join(ports)}\n{body}\n.ends {cell}_sch"


# A transient whose step collapses has an edge that the netlist or the bench must mend, so it fails. It is
# never run again at a finer step.
COLLAPSE = re.compile(r"timestep too small", re.IGNORECASE)
TRAN = re.compile(r"^(tran\s+\S+\s+\S+\s+\S+\s+)(\S+)(\s+uic)\s*$", re.MULTILINE)
FINEST_STEP = 1e-12


# An operating point of the analog core can end in NaN on every node at a few scattered bias points (six of 384
# points over four corners, bands and vctrl levels), and which points fail moves with an unrelated device's fin
# count. A 10 Gohm shunt solved every one of them, so a run whose operating point fails is repeated once with
# it. That shunt draws at most 0.07 nA, a few percent of the filter's least leakage.
OPERATING_POINT_FAILED = re.compile(r"stepping failed|Transient op failed|DC solution failed", re.IGNORECASE)
FALLBACK_OPTIONS = ".options rshunt=1e10"


def run(deck, folder, name, minutes=40, listing=None):
    """Run one deck in batch mode and return its log. Any sign of failure raises. listing, where given, is the
    table of an earlier listing run of the same circuit, whose clamps a uic transient then starts from instead
    of its own (clamped_start)."""
    folder = pathlib.Path(folder)
    try:
        return run_once(deck, folder, name, minutes, listing)
    except SimulationError:
        logs = [folder / f"{name}.log", folder / f"{name}.start.log"]
        failed = any(log.is_file() and OPERATING_POINT_FAILED.search(log.read_text()) for log in logs)
        if not failed or OPTIONS not in deck:
            raise
    for log in (folder / f"{name}.log", folder / f"{name}.start.log"):
        if log.is_file():
            os.replace(log, log.with_suffix(".op_failed.log"))
    print(f"* {name}: the operating point failed, so it is run again with {FALLBACK_OPTIONS}")
    return run_once(deck.replace(OPTIONS, FALLBACK_OPTIONS), folder, name, minutes, listing)


def run_once(deck, folder, name, minutes, listing=None):
    text, collapsed = ngspice(clamped_start(deck, folder, name, minutes, listing), folder, name, minutes)
    if collapsed:
        raise SimulationError(f"{name}: the time step collapsed, see {folder / f'{name}.log'}")
    check(text, name, folder / f"{name}.log")
    return text


def ngspice(deck, folder, name, minutes):
    """Log of one batch run, and whether its time step collapsed; a crash or time-out raises."""
    folder.mkdir(parents=True, exist_ok=True)
    # Runs side by side may share a folder, so .spiceinit is replaced in one step and never seen half written.
    init = folder / f".spiceinit.{os.getpid()}.{name}"
    init.write_text(f"osdi {OSDI}\nset num_threads=1\n")
    os.replace(init, folder / ".spiceinit")
    path = folder / f"{name}.sp"
    path.write_text(solver(deck))
    log = folder / f"{name}.log"
    try:
        result = subprocess.run(
            ["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, timeout=minutes * 60
        )
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{name}: ngspice ran past {minutes} minutes") from None
    text = result.stdout + result.stderr
    log.write_text(text)
    collapsed = bool(COLLAPSE.search(text))
    if result.returncode != 0 and not collapsed:
        raise SimulationError(f"{name}: ngspice exited with {result.returncode}, see {log}")
    return text, collapsed


def check(text, name, log):
    bad = [line for line in text.splitlines() if FATAL.match(line)]
    if bad:
        raise SimulationError(f"{name}: {bad[0].strip()} (see {log})")


# ngspice's uic start leaves the OSDI devices' internal nodes at 0 V. A device whose drain and source sit on
# vdd then kicks its gate when they jump in the first step: a PMOS gate capacitor moved a 0.36 V preset on
# vctrl to 0.50 V. A transient asked for with uic therefore starts from an operating point in which every
# node is clamped where a short uic listing run leaves it, or to its own card, so that only the internal
# nodes are solved. The listing runs 30 ps, because clamps taken after 2 fs held the kit buffers mid-swing
# and one transient in eight then collapsed when they snapped. Every bench's stimulus is still at rest then.
LISTING_STOP = 30e-12
LISTING_STEP = 1e-12
IC_CARD = re.compile(r"^\.ic\s.*$", re.MULTILINE | re.IGNORECASE)
IC_VALUE = re.compile(r"v\(([^)]+)\)\s*=\s*([-+0-9.eE]+)", re.IGNORECASE)
CONTROL = re.compile(r"^\.control\s*$.*?^\.endc\s*$", re.MULTILINE | re.DOTALL | re.IGNORECASE)


def clamped_start(deck, folder, name, minutes, listing=None):
    """The deck with its uic transient started from clamped node voltages instead; other decks unchanged.
    listing, where given, is the table of an earlier listing run to take the clamps from."""
    if re.search(r"^\.tran\b.*\buic\b", deck, re.MULTILINE | re.IGNORECASE):
        raise SimulationError(f"{name}: a .tran card with uic cannot start clamped, so the transient belongs in .control")
    if not TRAN.search(deck):
        return deck
    if not CONTROL.search(deck):
        raise SimulationError(f"{name}: a uic transient outside a .control block cannot start clamped")
    if listing is None:
        table = read_table(listing_run(deck, folder, name, minutes))
    else:
        table = read_table(listing)

    given = {node.lower(): float(value) for card in IC_CARD.findall(deck) for node, value in IC_VALUE.findall(card)}
    cards = []
    for node, values in table.items():
        if node == "time" or "#" in node:
            continue
        cards.append(f"v({node})={given.pop(node, values[-1]):.6f}")
    if given:
        raise SimulationError(f"{name}: initial conditions on nodes the deck does not have: {', '.join(sorted(given))}")
    clamps = "\n".join(".ic " + " ".join(cards[index:index + 8]) for index in range(0, len(cards), 8))
    body = IC_CARD.sub("", deck)
    body = CONTROL.sub(lambda block: clamps + "\n" + block.group(0), body, count=1)
    return TRAN.sub(lambda tran: tran.group(1) + tran.group(2), body, count=1)


def listing_run(deck, folder, name, minutes):
    """Path of the table that the short uic listing run of a deck writes."""
    start = f"{name}.start"
    listing = CONTROL.sub(lambda _: "\n".join([
        ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
        f"tran {LISTING_STEP / 10:.4e} {LISTING_STOP:.4e} 0 {LISTING_STEP:.4e} uic", f"wrdata {start}.txt all",
        ".endc"]), deck, count=1)
    text, collapsed = ngspice(listing, folder, start, minutes)
    if collapsed:
        raise SimulationError(f"{start}: the time step of the {LISTING_STOP * 1e12:g} ps uic listing run collapsed")
    check(text, start, folder / f"{start}.log")
    return folder / f"{start}.txt"


# A bench's circuit lives in a plain deck under benches/. Its line ".include corner.inc" stands for the corner's
# models, the listed cells, the parent cells and the kit cells it names, and the script sets only the values
# of the deck's own .param lines.
CORNER_INCLUDE = re.compile(r"^\.include\s+corner\.inc\s*$", re.MULTILINE | re.IGNORECASE)
PARENTS = {"dll_line": ("dll_line",), "capvane": ("dll_line", "capvane")}


def plain_deck(path, corner, params=None, parent=None, kit=(), schematics=(), lines=(), merged=True):
    """Text of the plain deck at path for this corner, with its parameters set and `lines` (such as .ic cards)
    placed after the includes. parent is dll_line or capvane where the deck instantiates one. merged=False
    includes the netlists as written instead of their nominal() copies."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise SimulationError(f"{path} is missing")
    deck = path.read_text()
    title = deck.splitlines()[0] if deck.strip() else ""
    if not title.strip() or title.lstrip().startswith("."):
        raise SimulationError(f"{path} has no title line")
    if len(CORNER_INCLUDE.findall(deck)) != 1:
        raise SimulationError(f"{path} must include corner.inc exactly once")
    if parent is not None and parent not in PARENTS:
        raise SimulationError(f"{parent} is not a parent cell")

    for name, value in (params or {}).items():
        card = re.compile(rf"^(\.param\s+{re.escape(name)}\s*=\s*)(\S+)\s*$", re.MULTILINE | re.IGNORECASE)
        if len(card.findall(deck)) != 1:
            raise SimulationError(f"{path} has no single .param card for {name}")
        text = value if isinstance(value, str) else f"{value:.9g}"
        deck = card.sub(lambda match: match.group(1) + text, deck)

    netlist = corner.netlist.read_text()
    written = [ROOT / "cells" / (cell + ".sp") for cell in PARENTS.get(parent, ())]
    if merged:
        written = [nominal(corner, path) for path in written]
    parents = [f".include {path}" for path in written]
    include = "\n".join([
        f".include {corner.header}",
        f".include {nominal(corner, corner.netlist) if merged else corner.netlist}",
        *parents,
        kit_cells(list(kit), netlist) if kit else "",
        *(kit_schematic(cell) for cell in schematics),
        OPTIONS,
        *lines,
    ])
    return CORNER_INCLUDE.sub(lambda _: include, deck, count=1)


def child_cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def read_table(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise SimulationError(f"{path} was not written")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise SimulationError(f"{path} holds no data")
    names = lines[0]
    try:
        data = np.array([[float(value) for value in row] for row in lines[1:]])
    except ValueError:
        raise SimulationError(f"{path} has a line that is not numbers") from None
    if data.ndim != 2 or data.shape[1] != len(names):
        raise SimulationError(f"{path}: rows do not match the {len(names)} column names")
    return {name.lower(): data[:, index] for index, name in enumerate(names)}


def figures(log, names):
    """Values printed as 'name = number' by .meas or print; a missing or failed one raises."""
    found = {}
    for line in log.splitlines():
        match = re.match(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)(\s|$)", line)
        if match:
            found[match.group(1).lower()] = float(match.group(2))
    missing = [name for name in names if name.lower() not in found]
    if missing:
        raise SimulationError("not measured: " + ", ".join(missing))
    return {name: found[name.lower()] for name in names}


def transient(saves, step, stop, max_step, output):
    """Control block of a transient from the initial conditions that writes the saved vectors to output."""
    return "\n".join([
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "save " + " ".join(saves),
        f"tran {step:.4e} {stop:.6e} 0 {max_step:.4e} uic",
        f"wrdata {output} " + " ".join(saves),
        ".endc",
        ".end",
    ])


def run_bench(main):
    """Run a command bench; a failed simulation or measurement prints an Error line and exits with 1."""
    try:
        main()
    except (SimulationError, measure.MeasurementError, KeyError, ValueError, IndexError) as error:
        print(f"Error: {error}")
        sys.exit(1)
