# ==============================================================================
# wire_blocks.py  wire loads doubled one block at a time
# ==============================================================================

import argparse
import math
import re
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from benches import runner

CONFIG = runner.CONFIG
RESULTS = Path("doc/results/wire_blocks.rst")
COMMAND = ".venv/bin/python -m sweeps.wire_blocks"
WIRE = "{cwire*cscale}"
DOUBLED = "{2*cwire*cscale}"


class WireError(Exception):
    pass


# ------------------------------------------------------------------------------
# Blocks, benches and figures
# ------------------------------------------------------------------------------
# Every block is one subcircuit of circuits/*.sp, read on the shortest benches
# that instantiate it. The ladder and the trim path are in neither swing nor
# return_loss, and swing's figures are DC operating points, on which no
# capacitor acts.

BLOCKS = {
    "clock_buffer":    ("clock_path", "clocks"),
    "pulse_generator": ("clock_path", "clocks"),
    "divider":         ("clock_path",),
    "phase_select":    ("clock_path",),
    "static_mux":      ("clock_path",),
    "retimer":         ("clock_path",),
    "readback":        ("clock_path",),
    "dac_cell":        ("clock_path",),
    "slice":           ("clock_path",),
    "trim_path":       ("clock_path",),
    "cml_mux":         ("cml_mux_tran",),
    "output_stage":    ("return_loss", "swing"),
    "sense":           ("return_loss",),
    "comparator":      ("return_loss", "comparator_tran"),
    "ladder":          ("ladder_settle",),
    "bias":            ("bias_start",),
}

# top subcircuits of the command benches, which build their own decks
COMMAND_TOPS = {"clock_path": ("slice",)}

# longest benches first, so the pool ends on short runs
BENCH_ORDER = ("clock_path", "ladder_settle", "cml_mux_tran", "clocks", "bias_start",
               "comparator_tran", "return_loss", "swing")


@dataclass(frozen=True)
class Figure:
    name: str                 # printed name, or a pattern whose least value is taken
    unit: str
    better: str = ""          # higher, lower, either (a delay) or "" (shown, not ranked)
    bound: float = None       # limit or target; None charges the loss to the phase margin
    title: str = ""           # name in the results, where it differs

    @property
    def label(self):
        return self.title or self.name


# A delay is charged in full against the trained phase's sample margin, and so
# is a shorter window. That is an upper bound, because a delay shared by both
# edges of a window takes nothing from it. The readback's capture margin is the
# least over the legal phases, each from its own load period, against the
# capture flop's setup and hold, and its enable margin the least over every
# phase against the capture's requirement.
PHASE_MARGIN = "sample_margin_ps"

FIGURES = {
    "clock_path": (
        Figure("sample_margin_ps",               "ps", "higher", 0),
        Figure("phase0_margin_ps",               "ps", "higher", 0),
        Figure("phase1_margin_ps",               "ps", "higher", 0),
        Figure("phase2_margin_ps",               "ps", "higher", 0),
        Figure("phase3_margin_ps",               "ps", "higher", 0),
        Figure("data_pulse_margin_ps",           "ps", "higher", 0),
        Figure("window_span_*_ps",               "ps", "higher", title="shortest window_span_ps"),
        Figure("readback_capture_margin_ps",     "ps", "higher", 0),
        Figure("readback_enable_margin_ps",      "ps", "higher", 0),
        Figure("readback_model_mismatches",      "",   "lower",  0),
        Figure("readback_errors",                "",   "lower",  0),
        Figure("retimer_phase",                  ""),
        Figure("delay_clock_buffer_ps",          "ps", "either"),
        Figure("delay_pulse_generator_ps",       "ps", "either"),
        Figure("delay_divider_sel_ps",           "ps", "either"),
        Figure("delay_launch_ld0_ps",            "ps", "either"),
        Figure("delay_static_mux_w16_ps",        "ps", "either"),
        Figure("delay_phase_select_ckr_ps",      "ps", "either"),
        Figure("delay_rank1_w16_ps",             "ps", "either"),
        Figure("delay_rank2_w16_ps",             "ps", "either"),
        Figure("delay_readback_capture_ps",      "ps", "either"),
    ),
    "clocks": (
        Figure("gate_overlap_ps",      "ps", "higher", 12),
        Figure("gate_overlap_max_ps",  "ps", "lower",  16),
        Figure("gate_edge_ps",         "ps", "lower",  10),
        Figure("pulse_overlap_ps",     "ps"),
        Figure("pulse_delay_ps",       "ps"),
        Figure("ck_delay_ps",          "ps"),
        Figure("ckr_delay_s2_ps",      "ps"),
    ),
    "cml_mux_tran": (
        Figure("gate_overlap_min_ps",  "ps", "higher", 12),
        Figure("gate_overlap_max_ps",  "ps", "lower",  16),
        Figure("cs_drain_min_v",       "V",  "higher", 0.20),
        Figure("out_edge_ps",          "ps", "lower",  20),
        Figure("notch_depth_pct",      "%"),
    ),
    "return_loss": (
        Figure("rl_min_db",            "dB", "higher", 7),
        Figure("rl_code0_db",          "dB", "higher", 7),
        Figure("rl_code15_db",         "dB", "higher", 7),
        Figure("rl_code31_db",         "dB", "higher", 7),
    ),
    "swing": (
        Figure("swing_vppd",           "V",   "higher", 0.30),
        Figure("cs_drain_v",           "V",   "higher", 0.20),
        Figure("inl_systematic_lsb",   "LSB", "lower",  0.1),
    ),
    "comparator_tran": (
        Figure("decision_ps",          "ps"),
        Figure("offset_after_swap_mv", "mV"),
    ),
    "ladder_settle": (
        Figure("settle_255_to_0_ns",   "ns"),
        Figure("settle_128_to_64_ns",  "ns"),
        Figure("hold_error_mv",        "mV"),
    ),
    "bias_start": (
        Figure("bias_settle_load_cycles", "load periods", "lower", 256),
        Figure("vbn_settle_ns",           "ns"),
        Figure("fullscale_ma",            "mA"),
    ),
}


# ------------------------------------------------------------------------------
# Netlist reading
# ------------------------------------------------------------------------------

def netlist_lines(text):
    """Logical lines of a SPICE text, continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$", 1)[0].split(";", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def instance_of(line):
    """Subcircuit named by an X line."""
    words = [word for word in line.split()[1:] if "=" not in word and word.lower() != "params:"]
    if not words:
        raise WireError(f"instance line names no subcircuit: {line}")
    return words[-1].lower()


def hierarchy(text):
    """Children of each subcircuit in a text, and the instances outside any subcircuit."""
    children = {}
    top = []
    current = None
    for line in netlist_lines(text):
        word = line.split()[0].lower()
        if word == ".subckt":
            if current is not None:
                raise WireError(f"subcircuit {current} is not closed before {line}")
            current = line.split()[1].lower()
            children[current] = []
        elif word == ".ends":
            if current is None:
                raise WireError(f".ends without .subckt: {line}")
            current = None
        elif word.startswith("x"):
            (top if current is None else children[current]).append(instance_of(line))
    if current is not None:
        raise WireError(f"subcircuit {current} has no .ends")
    return children, top


def circuit_files(tree):
    files = sorted((Path(tree) / "circuits").glob("*.sp"))
    if not files:
        raise WireError(f"{tree}: no circuits/*.sp")
    return files


def bench_deck(tree, bench):
    """The deck of a deck bench in the tree's configuration, or None for a command bench."""
    path = Path(tree) / CONFIG
    if not path.is_file():
        raise WireError(f"{path} is missing")
    entries = [entry for entry in tomllib.loads(path.read_text()).get("bench", [])
               if entry.get("name") == bench]
    if len(entries) != 1:
        raise WireError(f"{CONFIG} defines bench {bench} {len(entries)} times")
    if "deck" in entries[0]:
        return Path(tree) / entries[0]["deck"]
    if bench not in COMMAND_TOPS:
        raise WireError(f"command bench {bench} has no known top subcircuit")
    return None


def bench_blocks(tree, bench):
    """Every subcircuit that a bench instantiates, at any depth."""
    definitions = {}
    for path in circuit_files(tree):
        definitions.update(hierarchy(path.read_text())[0])
    deck = bench_deck(tree, bench)
    if deck is None:
        roots = list(COMMAND_TOPS[bench])
    else:
        if not deck.is_file():
            raise WireError(f"{deck} is missing")
        own, roots = hierarchy(deck.read_text())
        definitions.update(own)
    found = set()
    waiting = list(roots)
    while waiting:
        name = waiting.pop()
        if name not in found:
            found.add(name)
            waiting.extend(definitions.get(name, ()))
    return found


# ------------------------------------------------------------------------------
# Doubling one block
# ------------------------------------------------------------------------------

def subckt_span(text, block):
    """Start and end offsets of block's .subckt ... .ends, or None."""
    start = re.search(rf"^\.subckt\s+{re.escape(block)}(\s|$)", text, re.MULTILINE | re.IGNORECASE)
    if start is None:
        return None
    end = re.compile(r"^\.ends\b.*$", re.MULTILINE | re.IGNORECASE).search(text, start.end())
    if end is None:
        raise WireError(f"subcircuit {block} has no .ends")
    return start.start(), end.end()


def double_block(text, block):
    """Text with every wire load of block's subcircuit doubled, and the count."""
    span = subckt_span(text, block)
    if span is None:
        raise WireError(f"no subcircuit {block} in this text")
    start, end = span
    body = text[start:end]
    count = body.count(WIRE)
    if count == 0:
        raise WireError(f"subcircuit {block} carries no wire load {WIRE} to double")
    return text[:start] + body.replace(WIRE, DOUBLED) + text[end:], count


def block_file(tree, block):
    """The circuit file in the tree that defines block."""
    found = [path for path in circuit_files(tree) if subckt_span(path.read_text(), block)]
    if not found:
        raise WireError(f"unknown block {block}: no circuits/*.sp defines it")
    if len(found) > 1:
        raise WireError(f"block {block} is defined in {', '.join(p.name for p in found)}")
    return found[0]


def double_in_tree(tree, block):
    """Double block's wire loads in place in the tree; returns the file and the count."""
    path = block_file(tree, block)
    text, count = double_block(path.read_text(), block)
    path.write_text(text)
    return path, count


# ------------------------------------------------------------------------------
# Trees
# ------------------------------------------------------------------------------

def copy_tracked(source, destination):
    """The tracked files of source, its kit netlists and a link to its .venv."""
    source = Path(source).resolve()
    destination = Path(destination)
    listed = subprocess.run(["git", "ls-files", "-z"], cwd=source, capture_output=True, text=True)
    if listed.returncode != 0:
        raise WireError(f"git ls-files failed in {source}: {listed.stderr.strip()}")
    kit = source / "build" / "kit"
    if not any(kit.glob("*.sp")):
        raise WireError(f"{kit} holds no kit netlist (make netlists)")
    if destination.exists():
        shutil.rmtree(destination)
    for name in filter(None, listed.stdout.split("\0")):
        origin = source / name
        if not origin.is_file():
            raise WireError(f"tracked file {name} is missing from {source}")
        target = destination / name
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(origin, target)
    shutil.copytree(kit, destination / "build" / "kit")
    (destination / ".venv").symlink_to((source / ".venv").resolve())


def snapshot(source):
    """Commit of the source tree, and the tracked files that differ from it."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=source,
                          capture_output=True, text=True)
    status = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
                            cwd=source, capture_output=True, text=True)
    if head.returncode != 0 or status.returncode != 0:
        raise WireError(f"git cannot read the commit of {source}")
    changed = sorted(line[3:] for line in status.stdout.splitlines() if line.strip())
    text = f"commit {head.stdout.strip()}"
    if changed:
        text += " with uncommitted changes in " + ", ".join(changed)
    return text


def prepare(source, out_root, blocks):
    """Baseline tree and one patched tree a block, each block checked on its benches."""
    out_root = Path(out_root).resolve()
    baseline = out_root / "baseline" / "tree"
    copy_tracked(source, baseline)
    trees = {None: baseline}
    for block in blocks:
        tree = out_root / block / "tree"
        if tree.exists():
            shutil.rmtree(tree)
        shutil.copytree(baseline, tree, symlinks=True)
        double_in_tree(tree, block)
        for bench in BLOCKS[block]:
            if block not in bench_blocks(tree, bench):
                raise WireError(f"bench {bench} does not instantiate block {block}")
        trees[block] = tree
    return trees


# ------------------------------------------------------------------------------
# Runs and figures
# ------------------------------------------------------------------------------

@dataclass
class Run:
    block: str                # None for the baseline
    bench: str
    corner: str
    words: list
    figures: dict = None      # figure name -> value
    failure: str = None
    missed: tuple = ()        # rows of the configuration that the run missed


def command(bench, corner, folder):
    return runner.signoff_sim(bench, corner, folder)


def summary_line(output, bench, corner):
    """Figures that signoff sim shows for the bench at the plain corner, or None."""
    prefix = f"{bench} {corner}: "
    for line in output.splitlines():
        if line.startswith(prefix):
            shown = {}
            text = re.sub(r" and \d+ more$", "", line[len(prefix):].strip())
            for item in text.split(", "):
                name, _, value = item.partition("=")
                if not name or not value:
                    raise WireError(f"unreadable figure '{item}' on the line of {bench} {corner}")
                shown[name.strip()] = value.strip()
            return shown
    return None


PRINTED = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")


def printed_figures(text):
    """Every 'name = number' line of a log, each name with its values."""
    values = {}
    for line in text.splitlines():
        match = PRINTED.match(line)
        if match:
            try:
                value = float(match.group(2))
            except ValueError:
                continue
            values.setdefault(match.group(1), []).append(value)
    return values


def run_logs(folder, bench, corner):
    """Logs in which the bench printed its figures at the plain corner."""
    run = Path(folder) / "spec" / bench / corner
    logs = [run / name for name in ("command.log", "run.log", "post.log") if (run / name).is_file()]
    if not logs:
        raise WireError(f"{run} holds no log of the bench")
    return logs


def read_figures(logs, figures, shown=None):
    """Values of the figures from the logs, checked against those signoff showed."""
    printed = {}
    for log in logs:
        for name, values in printed_figures(Path(log).read_text()).items():
            printed.setdefault(name, []).extend(values)

    def one(name):
        values = printed.get(name)
        if not values:
            raise WireError(f"figure {name} is not printed")
        if any(not same(value, values[0]) for value in values):
            raise WireError(f"figure {name} is printed with different values {values}")
        return values[0]

    for name, text in (shown or {}).items():
        try:
            expected = float(text)
        except ValueError:
            continue
        if not same(one(name), expected):
            raise WireError(f"figure {name} reads {one(name)} in the log and {text} from signoff")

    result = {}
    for figure in figures:
        if "*" in figure.name:
            pattern = re.compile("^" + re.escape(figure.name).replace(r"\*", r"\w+") + "$")
            names = sorted(name for name in printed if pattern.match(name))
            if not names:
                raise WireError(f"no figure matches {figure.name}")
            result[figure.name] = min(one(name) for name in names)
        else:
            result[figure.name] = one(figure.name)
    return result


def same(a, b, tolerance=2e-3):
    if math.isinf(a) or math.isinf(b) or math.isnan(a) or math.isnan(b):
        return a == b or (math.isnan(a) and math.isnan(b))
    return abs(a - b) <= tolerance * max(abs(a), abs(b)) + 1e-15


MISSED = re.compile(r"^row (\S+), missed")
EXIT_FILE = "signoff.exit"


def judge(result, output, returncode, folder):
    """Figures of a finished run into result, or its failure.

    signoff sim exits 1 when the bench misses one of the configuration's
    rows. Such a run finished and its figures stand, with the rows it
    missed; any other non-zero exit, or a run without its summary line,
    fails.
    """
    try:
        shown = summary_line(output, result.bench, result.corner)
        missed = tuple(m.group(1) for m in map(MISSED.match, output.splitlines()) if m)
        finished = returncode == 0 or (returncode == 1 and missed)
        if not finished or shown is None:
            tail = output.strip().splitlines()[-3:]
            raise WireError(f"exit {returncode}: " + " / ".join(tail))
        result.missed = missed
        result.figures = read_figures(run_logs(folder, result.bench, result.corner),
                                      FIGURES[result.bench], shown)
    except WireError as error:
        result.failure = str(error)
    return result


def run_one(tree, block, bench, corner, folder):
    words = command(bench, corner, folder)
    result = Run(block, bench, corner, words)
    done = subprocess.run(words, cwd=tree, capture_output=True, text=True)
    output = done.stdout + done.stderr
    Path(folder).mkdir(parents=True, exist_ok=True)
    (Path(folder) / "signoff.log").write_text(output)
    (Path(folder) / EXIT_FILE).write_text(f"{done.returncode}\n")
    return judge(result, output, done.returncode, folder)


def reread_one(block, bench, corner, folder):
    """A run of an earlier sweep, judged again from its folder without running it.

    A folder without its exit code, from a sweep before the code was kept,
    counts as exit 0 where its log holds the summary line and no missed
    row, and as exit 1 where it holds missed rows.
    """
    folder = Path(folder)
    result = Run(block, bench, corner, command(bench, corner, folder))
    log = folder / "signoff.log"
    if not log.is_file():
        result.failure = f"{log} is missing"
        return result
    output = log.read_text()
    code = folder / EXIT_FILE
    if code.is_file():
        returncode = int(code.read_text().strip())
    else:
        returncode = 1 if any(MISSED.match(line) for line in output.splitlines()) else 0
    return judge(result, output, returncode, folder)


def jobs_for(blocks, corners):
    """Baseline and doubled runs as (block, bench, corner), longest benches first."""
    benches = {bench for block in blocks for bench in BLOCKS[block]}
    work = []
    for corner in corners:
        for bench in sorted(benches, key=BENCH_ORDER.index):
            work.append((None, bench, corner))
            work.extend((block, bench, corner) for block in blocks if bench in BLOCKS[block])
    return sorted(work, key=lambda job: BENCH_ORDER.index(job[1]))


def run_all(trees, blocks, corners, out_root, jobs, reread=False):
    out_root = Path(out_root).resolve()

    def start(job):
        block, bench, corner = job
        folder = out_root / (block or "baseline") / f"{bench}_{corner}"
        if reread:
            return reread_one(block, bench, corner, folder)
        return run_one(trees[block], block, bench, corner, folder)

    with ThreadPoolExecutor(jobs) as pool:
        return list(pool.map(start, jobs_for(blocks, corners)))


# ------------------------------------------------------------------------------
# Movements and ranking
# ------------------------------------------------------------------------------

@dataclass
class Row:
    corner: str
    block: str
    bench: str
    figure: Figure
    baseline: float = None
    doubled: float = None
    share: float = None       # share of the headroom taken, inf where a bound is crossed
    headroom: float = None
    failure: str = None

    @property
    def movement(self):
        return self.doubled - self.baseline


def loss(figure, baseline, doubled):
    """Margin lost, in the figure's unit: positive is worse."""
    if figure.better == "higher":
        return baseline - doubled
    if figure.better == "lower":
        return doubled - baseline
    if figure.better == "either":
        return abs(doubled - baseline)
    return None


def headroom(figure, baseline, phase_margin=None):
    """Room between the baseline and the bound, or the phase margin for an unbounded figure."""
    if not figure.better:
        return None
    if figure.bound is None:
        return phase_margin
    return baseline - figure.bound if figure.better == "higher" else figure.bound - baseline


def share_taken(figure, baseline, doubled, phase_margin=None):
    """Share of the headroom that the doubled load takes, or None where none is left."""
    lost = loss(figure, baseline, doubled)
    room = headroom(figure, baseline, phase_margin)
    if lost is None or room is None or room < 0:
        return None
    if room == 0:
        return math.inf if lost > 0 else None
    return lost / room


def rows(results, blocks, corners):
    """One row a figure of every doubled run, against the baseline of its bench."""
    baseline = {(r.bench, r.corner): r for r in results if r.block is None}
    doubled = {(r.block, r.bench, r.corner): r for r in results if r.block is not None}
    table = []
    for corner in corners:
        for block in blocks:
            for bench in BLOCKS[block]:
                base = baseline.get((bench, corner))
                run = doubled.get((block, bench, corner))
                phase_margin = None
                if base and base.figures and bench == "clock_path":
                    phase_margin = base.figures[PHASE_MARGIN]
                for figure in FIGURES[bench]:
                    row = Row(corner, block, bench, figure)
                    for name, source in (("baseline", base), ("doubled", run)):
                        if source is None:
                            row.failure = f"{name} run missing"
                        elif source.failure:
                            row.failure = f"{name} run failed"
                        else:
                            setattr(row, name, source.figures[figure.name])
                    if row.failure is None:
                        row.headroom = headroom(figure, row.baseline, phase_margin)
                        row.share = share_taken(figure, row.baseline, row.doubled, phase_margin)
                    table.append(row)
    return table


def ranked(table, count=5):
    """Rows that take margin, largest share first."""
    taking = [row for row in table if row.share is not None and row.share > 0]
    return sorted(taking, key=lambda row: -row.share)[:count]


# ------------------------------------------------------------------------------
# Results
# ------------------------------------------------------------------------------

BLOCK_NAMES = {"slice": "slice top level", "dac_cell": "DAC cell top level"}


def number(value):
    if value is None:
        return "FAILED"
    if math.isinf(value) or math.isnan(value):
        return str(value)
    return f"{value:.5g}"


def change(value):
    if value is None or math.isnan(value):
        return "FAILED" if value is None else "nan"
    if value == 0:
        return "0"
    return f"{value:+.3g}"


def label(figure):
    return f"{figure.label} ({figure.unit})" if figure.unit else figure.label


def describe(row):
    """One ranked movement, relative to its baseline, in the figure's unit."""
    unit = f" {row.figure.unit}" if row.figure.unit else ""
    block = BLOCK_NAMES.get(row.block, row.block)
    text = (f"{row.figure.label} on {row.bench} with the {block} doubled, "
            f"{number(row.baseline)} to {number(row.doubled)}{unit} ({change(row.movement)}{unit}")
    if math.isinf(row.share):
        return text + f", past its bound of {number(row.figure.bound)}{unit})"
    if row.figure.bound is None:
        return text + f", {100 * row.share:.1f}% of the {number(row.headroom)} ps phase margin)"
    return text + f", {100 * row.share:.1f}% of the {number(row.headroom)}{unit} of headroom)"


def ranking_sentence(table, corner):
    top = ranked([row for row in table if row.corner == corner])
    if not top:
        return f"At {corner} no doubled block takes margin from any ranked figure."
    items = [describe(row) for row in top]
    if len(items) == 1:
        return f"At {corner} the only movement that takes margin is {items[0]}."
    listed = ", ".join(items[:-1]) + " and " + items[-1]
    count = ("two", "three", "four", "five")[len(items) - 2]
    return f"At {corner} the {count} largest movements, by the share of margin taken, are {listed}."


def bounds_table(benches):
    lines = []
    for bench in benches:
        for figure in FIGURES[bench]:
            if not figure.better:
                continue
            if figure.bound is None:
                bound = "phase margin"
            else:
                sign = "≥" if figure.better == "higher" else "≤"
                bound = f"{sign} {number(figure.bound)}"
            lines.append((bench, label(figure), bound))
    return lines


def rst_table(header, body):
    columns = list(zip(header, *body)) if body else [(h,) for h in header]
    widths = [max(len(str(cell)) for cell in column) for column in columns]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(str(h).ljust(w) for h, w in zip(header, widths)).rstrip(), rule]
    for cells in body:
        lines.append("  ".join(str(c).ljust(w) for c, w in zip(cells, widths)).rstrip())
    lines.append(rule)
    return lines


INTRO = (
    "The wire loads of one block at a time ({wire} on every local net of its "
    "subcircuit) were doubled to {doubled}, with every other block at its nominal "
    "load, and the shortest benches that instantiate the block were run on the "
    "schematic at the {corners}. The baseline is the same tree unpatched. "
    "Every run was ``signoff sim {config} BENCH --corner CORNER --out FOLDER -j 1`` "
    "in a copy of the tracked tree.")

RANKING = (
    "A movement is ranked by the share of its headroom that it takes. The headroom "
    "is the room between the baseline and the figure's bound. A delay, either way, "
    "and a shorter window are charged in full to the trained phase's sample margin "
    "of the same bench, which is an upper bound, because a delay shared by both "
    "edges of a window takes nothing from it. A share above 100% crosses the "
    "bound. A figure already past its bound at the baseline is not ranked, and a "
    "count that leaves zero ranks first. The readback's capture margin is the "
    "least over the legal phases, each against the capture's setup and hold "
    "from the readback's leaf bench at the same wire loads, and its enable "
    "margin the least over every phase against the same requirement.")

BOUNDS = (
    "The table gives the bounds. Return loss and swing are the specification's "
    "rows, the gate overlap, gate edge, pad edge, source drain and systematic INL "
    "are the targets of section 5 of the datasheet, and the bias count is the "
    "sequencer's 256 load periods of section 6. The slow corner's targets are "
    "used at every corner.")

SCOPE = (
    "The ladder and the trim path are in neither the swing nor the return-loss "
    "bench, so the ladder is read on ladder_settle and the trim path on "
    "clock_path, where it is idle with comp_en low. Swing's figures are DC "
    "operating points, on which no capacitor acts.")


def write(table, results, corners, path, generator=COMMAND, source="an unrecorded commit"):
    title = "Wire loads doubled one block at a time"
    lines = [f".. Generated by ``{generator}`` on {source}. Do not edit.", "",
             title, "=" * len(title), "",
             INTRO.format(wire=f"``{WIRE}``", doubled=f"``{DOUBLED}``", config=CONFIG,
                          corners=" and ".join(corners) + (" corners" if len(corners) > 1
                                                           else " corner")),
             "", SCOPE, ""]

    heading = "1. Largest movements"
    lines += [heading, "-" * len(heading), "", RANKING, ""]
    for corner in corners:
        lines += [ranking_sentence(table, corner), ""]

    heading = "2. Bounds"
    benches = [b for b in BENCH_ORDER if any(row.bench == b for row in table)]
    lines += [heading, "-" * len(heading), "", BOUNDS, ""]
    lines += rst_table(("Bench", "Figure", "Bound"), bounds_table(benches))
    lines.append("")

    heading = "3. Movements"
    lines += [heading, "-" * len(heading), "",
              "The table gives every figure read, the baseline, the value with the "
              "block's wire loads doubled, the movement and the share of headroom "
              "taken. A negative share is margin gained, and a dash marks a figure "
              "that is not ranked.", ""]
    body = []
    for row in table:
        share = "-" if row.share is None else (
            "crossed" if math.isinf(row.share) else f"{100 * row.share:.1f}%")
        body.append((row.corner, row.block, row.bench, label(row.figure), number(row.baseline),
                     number(row.doubled),
                     "FAILED" if row.failure else change(row.movement),
                     "FAILED" if row.failure else share))
    lines += rst_table(("Corner", "Block", "Bench", "Figure", "Baseline", "Doubled",
                        "Movement", "Share"), body)
    lines.append("")

    heading = "4. Rows missed"
    lines += [heading, "-" * len(heading), ""]
    missed = [r for r in results if r.missed and not r.failure]
    if missed:
        lines += ["Each line is a run that finished but missed rows of the configuration; "
                  "its figures stand in the tables above.", ""]
        for r in missed:
            lines += [f"{r.block or 'baseline'} {r.bench} {r.corner}: {', '.join(r.missed)}", ""]
    else:
        lines += ["No run missed a row of the configuration.", ""]

    heading = "5. Failed runs"
    lines += [heading, "-" * len(heading), ""]
    failed = [r for r in results if r.failure]
    if failed:
        lines += ["Each line is a run that did not finish or whose figures could not be read, "
                  "recorded as it ended.", ""]
        for r in failed:
            lines += [f"FAILED {r.block or 'baseline'} {r.bench} {r.corner}: {r.failure}", ""]
    else:
        lines += ["Every run finished and every figure was read.", ""]

    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines))


# ------------------------------------------------------------------------------
# Entry
# ------------------------------------------------------------------------------

def reread_source(results):
    """The commit named by the results of the sweep whose runs are read again."""
    if not results.is_file():
        raise WireError(f"{results} is missing, so the runs' commit is unknown")
    match = re.search(r" on (commit \S+?(?: with uncommitted changes in [^.]+)?)\. Do not edit\.",
                      results.read_text().splitlines()[0])
    if not match:
        raise WireError(f"{results} does not name the commit of its runs")
    return match.group(1) + ", its runs' logs read again"


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("-j", "--jobs", type=runner.jobs, default=3)
    parser.add_argument("--corner", default="slow", help="corners, with commas between them")
    parser.add_argument("--out", default="build/wire_blocks")
    parser.add_argument("--results", default=str(RESULTS))
    parser.add_argument("--reread", action="store_true",
                        help="judge the runs already in --out again, without running them")
    parser.add_argument("blocks", nargs="*", default=list(BLOCKS))
    args = parser.parse_args(argv)
    runner.known(parser, args.blocks, list(BLOCKS), "block")
    corners = [c for c in args.corner.split(",") if c]
    if not corners or any(c not in ("tt", "slow", "fast") for c in corners):
        parser.error("--corner takes tt, slow and fast, with commas between them")

    try:
        if args.reread:
            source = reread_source(Path(args.results))
            trees = {}
        else:
            source = snapshot(Path.cwd())
            trees = prepare(Path.cwd(), args.out, args.blocks)
    except WireError as error:
        print(f"wire blocks: {error}", file=sys.stderr)
        return 2
    results = run_all(trees, args.blocks, corners, args.out, args.jobs, reread=args.reread)
    table = rows(results, args.blocks, corners)
    words = " ".join([COMMAND, *(argv if argv is not None else sys.argv[1:])])
    write(table, results, corners, Path(args.results), generator=words, source=source)
    for corner in corners:
        print(ranking_sentence(table, corner))
    return runner.finish(len(results), sum(1 for r in results if r.failure), args.results)


if __name__ == "__main__":
    sys.exit(main())
