#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# sweep.py  mismatch, IREF and pad-tolerance sweep records from run folders
# ----------------------------------------------------------------------------
import argparse
import dataclasses
import math
import re
import shlex
import statistics
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "ouruwb.limits.toml"

# The p1db deck's schedule lines (p1db_*) are its settings, not figures, so they are left out.
FIGURES = {
    "sparams": ("peak_s21_db", "f_peak_ghz", "flat_db", "s11_max_db", "s22_max_db", "rej_1g8_db",
                "mu_min", "f_mu_min_ghz", "ic1_ratio", "iref_ma", "ic1_ma", "bias_ok"),
    "p1db":    ("ip1db_dbm", "gain_6g_db", "vce_max_v", "vce_dc_max_v", "ic1_ma", "bias_ok"),
    "noise":   ("nf_max_db", "nf_min_db", "f_nf_max_ghz", "ic1_ma", "bias_ok"),
    "wired":   ("nf_max_db", "peak_s21_db", "flat_db", "s11_max_db", "rej_1g8_db", "mu_min", "ic1_ma",
                "bias_ok", "em_ratio_max"),
}
# A deck prints into run.log and its post into post.log; a command bench prints into command.log.
LOGS = {"wired": ("command.log",)}
DECK_LOGS = ("run.log", "post.log")
LINE = re.compile(r"^([A-Za-z]\w*)\s*=\s*(.*?)\s*$")


class SweepError(Exception):
    pass


# ----------------------------------------------------------------------------
# limits
# ----------------------------------------------------------------------------
@dataclasses.dataclass(frozen=True)
class Limit:
    rows:    tuple
    low:     float = None
    high:    float = None
    strict:  bool = False
    unit:    str = ""
    corners: tuple = None

    def applies(self, corner):
        return self.corners is None or corner in self.corners

    def margin(self, value):
        margins = []
        if self.low is not None:
            margins.append(value - self.low)
        if self.high is not None:
            margins.append(self.high - value)
        return min(margins)

    def met(self, value):
        if self.low is not None and not (value > self.low if self.strict else value >= self.low):
            return False
        return self.high is None or value <= self.high

    def text(self):
        bounds = []
        if self.low is not None:
            bounds.append(f"{'>' if self.strict else '≥'} {self.low:g}")
        if self.high is not None:
            bounds.append(f"≤ {self.high:g}")
        where = f" ({', '.join(self.corners)} only)" if self.corners is not None else ""
        return " and ".join(bounds) + (f" {self.unit}" if self.unit else "") + where


# rows with equal bounds share one Limit
def read_limits(path, benches):
    """The rows of a limits file, or of a configuration and the file it includes."""
    try:
        table = tomllib.loads(Path(path).read_text())
        rows = table.get("spec", [])
        if "include" in table:
            rows = tomllib.loads((ROOT / table["include"]).read_text()).get("spec", []) + rows
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SweepError(f"can't read the limits {path}: {error}") from None
    merged = {}
    for row in rows:
        figure = row.get("figure", "")
        if figure.split(".", 1)[0] not in benches:
            continue
        # A row with `at` judges its bench only at those points (wire_high=1, c_allpass=±0.1,
        # c_extra=25 fF), which a sweep's runs are not at, so it limits none of them.
        if "at" in row:
            continue
        if "min" not in row and "max" not in row:
            raise SweepError(f"the row {row.get('name')} on {figure} has neither min nor max")

        # mu's row bounds it from below strictly, which the file says only in words
        strict = "min" in row and bool(re.search(r"\bexceed", row.get("about", "")))
        corners = tuple(row["corners"]) if "corners" in row else None
        key = (figure, row.get("min"), row.get("max"), strict, corners)
        if key in merged:
            merged[key] = dataclasses.replace(merged[key], rows=merged[key].rows + (row.get("name", figure),))
        else:
            merged[key] = Limit((row.get("name", figure),), _number(row.get("min")), _number(row.get("max")),
                                strict, row.get("unit", ""), corners)
    limits = {}
    for (figure, *_), limit in merged.items():
        bench, name = figure.split(".", 1)
        if name not in FIGURES[bench]:
            raise SweepError(f"the row {limit.rows[0]} limits {figure}, which this sweep does not read")
        limits.setdefault(figure, []).append(limit)
    return limits


def _number(value):
    return None if value is None else float(value)


# ----------------------------------------------------------------------------
# run folders
# ----------------------------------------------------------------------------
def read_run(folder, bench):
    names, found = FIGURES[bench], {}
    if not folder.is_dir():
        raise SweepError(f"the run folder {folder} is missing")
    for log in LOGS.get(bench, DECK_LOGS):
        path = folder / log
        try:
            text = path.read_text(errors="replace")
        except OSError as error:
            raise SweepError(f"can't read {path}: {error.strerror}") from None
        for line in text.splitlines():
            match = LINE.match(line)
            if not match or match[1] not in names:
                continue
            name, word = match[1], match[2]
            if name in found:
                raise SweepError(f"{path}: {name} is printed more than once in {folder}")
            try:
                value = float(word)
            except ValueError:
                raise SweepError(f"{path}: {name} = {word!r} is not a number") from None
            if not math.isfinite(value):
                raise SweepError(f"{path}: {name} = {word} is not finite")
            found[name] = value
    if missing := [name for name in names if name not in found]:
        raise SweepError(f"{folder} gives no {', '.join(missing)}")
    return found


def sample_folders(runs, bench, corner, samples):
    place = Path(runs) / "spec" / bench
    held = sorted(place.glob(f"{corner}_sample_*"))
    if len(held) != samples:
        raise SweepError(f"{place} holds {len(held)} samples at {corner}, not {samples}")
    return [place / f"{corner}_sample_{number}" for number in range(1, samples + 1)]


# A point sweep's deck parameter, and how a column names one of its values.
POINTS = {
    "iref": ("iref_scale", lambda value: f"×{value}"),
    "pad":  ("c_extra", lambda value: f"+{float(value) * 1e15:g} fF"),
}


def point_folder(runs, bench, corner, scale, param="iref_scale"):
    # signoff names a point's folder from the corner and the parameter as a Python float
    return Path(runs) / "spec" / bench / f"{corner}_{param}_{float(scale)}"


# ----------------------------------------------------------------------------
# statistics
# ----------------------------------------------------------------------------
@dataclasses.dataclass
class Summary:
    figure: str
    values: list
    limits: list

    @property
    def count(self):
        return len(self.values)

    @property
    def mean(self):
        return statistics.fmean(self.values)

    @property
    def sigma(self):
        return statistics.stdev(self.values)

    @property
    def worst(self):
        if not self.limits:
            return None
        return min(self.values, key=lambda value: min(limit.margin(value) for limit in self.limits))

    def yields(self):
        return [(limit, sum(limit.met(value) for value in self.values)) for limit in self.limits]


def mismatch_summaries(runs, bench, corner, samples, limits):
    if samples < 2:
        raise SweepError("a mismatch sweep needs at least two samples")
    records = [read_run(folder, bench) for folder in sample_folders(runs, bench, corner, samples)]
    summaries = []
    for name in FIGURES[bench]:
        figure = f"{bench}.{name}"
        here = [limit for limit in limits.get(figure, []) if limit.applies(corner)]
        summaries.append(Summary(figure, [record[name] for record in records], here))
    return summaries


# verdict None where no limit applies
def iref_cells(runs, benches, corners, scales, limits, param="iref_scale"):
    cells = {}
    for bench in benches:
        for corner in corners:
            for scale in scales:
                record = read_run(point_folder(runs, bench, corner, scale, param), bench)
                for name in FIGURES[bench]:
                    figure = f"{bench}.{name}"
                    here = [limit for limit in limits.get(figure, []) if limit.applies(corner)]
                    verdict = all(limit.met(record[name]) for limit in here) if here else None
                    cells.setdefault(figure, {})[(corner, scale)] = (record[name], verdict)
    return cells


# ----------------------------------------------------------------------------
# tables
# ----------------------------------------------------------------------------
def mismatch_table(summaries):
    head = ["figure", "count", "min", "mean", "sigma", "max", "worst", "limit", "yield"]
    body = []
    for summary in summaries:
        worst = summary.worst
        limit = "; ".join(limit.text() for limit in summary.limits) or "none"
        shares = "; ".join(f"{100 * met / summary.count:.1f} % ({met} of {summary.count})"
                           for _, met in summary.yields()) or "n/a"
        body.append([summary.figure, str(summary.count), f"{min(summary.values):g}",
                     f"{summary.mean:.5g}", f"{summary.sigma:.3g}", f"{max(summary.values):g}",
                     "n/a" if worst is None else f"{worst:g}", limit, shares])
    return head, body


def iref_table(cells, corners, scales, limits, column=POINTS["iref"][1]):
    head = ["figure", "limit"] + [f"{corner} {column(scale)}" for corner in corners for scale in scales]
    body = []
    for figure, row in cells.items():
        words = []
        for corner in corners:
            for scale in scales:
                value, verdict = row[(corner, scale)]
                words.append(f"{value:g}" + {None: "", True: " met", False: " missed"}[verdict])
        limit = "; ".join(limit.text() for limit in limits.get(figure, [])) or "none"
        body.append([figure, limit] + words)
    return head, body


def plain(head, body):
    widths = [max(len(row[column]) for row in [head] + body) for column in range(len(head))]
    return "\n".join("  ".join(word.ljust(width) for word, width in zip(row, widths)).rstrip()
                     for row in [head] + body)


def markdown(head, body):
    lines = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    return "\n".join(lines + ["| " + " | ".join(row) + " |" for row in body])


def write_record(path, title, intro, made_by, commands, head, body, closing):
    text = [f"# {title}", "", intro, "", made_by, ""]
    text += [f"    {command}" for command in commands]
    text += ["", markdown(head, body), "", closing, ""]
    try:
        Path(path).parent.mkdir(parents=True, exist_ok=True)
        Path(path).write_text("\n".join(text))
    except OSError as error:
        raise SweepError(f"can't write the record {path}: {error.strerror}") from None


# ----------------------------------------------------------------------------
# command line
# ----------------------------------------------------------------------------
def words(text):
    return [word for word in text.split(",") if word]


def own_command(argv):
    python = Path(sys.executable)
    if python.is_relative_to(ROOT):
        python = python.relative_to(ROOT)
    return shlex.join([str(python), "tools/sweep.py", *argv[1:]])


def main(argv):
    parser = argparse.ArgumentParser(prog="sweep.py")
    parser.add_argument("mode", choices=("mismatch", "iref", "pad"))
    parser.add_argument("runs", help="signoff sim's --out folder")
    parser.add_argument("--record", required=True, help="Markdown file to write")
    parser.add_argument("--command", required=True, help="the signoff sim command that made the runs")
    parser.add_argument("--target", help="the make target that ran both commands")
    parser.add_argument("--limits", default=str(LIMITS))
    parser.add_argument("--benches", required=True)
    parser.add_argument("--corners", required=True)
    parser.add_argument("--samples", type=int, default=0, help="mismatch samples expected")
    parser.add_argument("--scales", default="", help="iref_scale values, or c_extra values in farads for pad")
    parser.add_argument("--label", required=True, choices=("schematic", "extracted"),
                        help="what the runs simulated: the cells (--schematic) or the drawn core's extraction")
    args = parser.parse_args(argv[1:])
    benches, corners, scales = words(args.benches), words(args.corners), words(args.scales)
    made_by = (f"Made by `make {args.target}`, which ran these commands from the project's root:"
               if args.target else "Made by these commands, from the project's root:")
    commands = [args.command, own_command(argv)]

    try:
        if unknown := [bench for bench in benches if bench not in FIGURES]:
            raise SweepError(f"no figures are known for the bench {', '.join(unknown)}")
        limits = read_limits(args.limits, benches)

        if args.mode == "mismatch":
            if len(benches) != 1 or len(corners) != 1:
                raise SweepError("a mismatch sweep takes one bench and one corner")
            summaries = mismatch_summaries(args.runs, benches[0], corners[0], args.samples, limits)
            head, body = mismatch_table(summaries)
            short = [summary.figure for summary in summaries
                     if any(met < summary.count for _, met in summary.yields())]
            title = f"Mismatch sweep: {benches[0]} at {corners[0]}"
            intro = (f"Every figure is {args.label}, from {args.samples} fixed-seed mismatch samples at "
                    f"{corners[0]} with signoff's own seeds. Limits are the specification's rows. "
                    "Sigma is the sample standard deviation, worst is the sample nearest its limit's "
                    "failing side, and the yield is the share of samples that meet the limit.")
            closing = (f"Figures with a yield under 100 %: {', '.join(short)}." if short
                       else "Every sample meets every limit.")
        else:
            param, column = POINTS[args.mode]
            if not scales:
                raise SweepError(f"a {args.mode} sweep needs its {param} values (--scales)")
            cells = iref_cells(args.runs, benches, corners, scales, limits, param)
            head, body = iref_table(cells, corners, scales, limits, column)
            judged = [verdict for row in cells.values() for _, verdict in row.values() if verdict is not None]
            if args.mode == "iref":
                title = f"IREF sweep: {', '.join(benches)} at ×{', ×'.join(scales)} of nominal IREF"
                what = "with IREF scaled by iref_scale at each corner"
            else:
                title = (f"Pad tolerance: {', '.join(benches)} with "
                         f"{', '.join(column(scale) for scale in scales)} at RFIN")
                what = ("with c_extra farads at RFIN beyond the fitted pad (lna_board's pad and ESD pair, "
                        "and its series coil)")
            intro = (f"Every figure is {args.label}, {what}. Each cell is "
                    "marked met or missed against the specification's limit where the figure has one.")
            closing = f"{judged.count(False)} of {len(judged)} judged cells missed their limit."

        print(plain(head, body))
        print(closing)
        write_record(args.record, title, intro, made_by, commands, head, body, closing)
    except SweepError as error:
        print(f"sweep.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
