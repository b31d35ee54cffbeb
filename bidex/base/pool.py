import hashlib
import os
import queue
import re
import shutil
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass
from functools import cache
from pathlib import Path
from typing import Callable, Optional

from bidex.base.errors import DeckError, KitError
from bidex.base.files import write_atomic
from bidex.base.kit import KIT_NAME

RESULT = "result.txt"
THREAD_LINE = "set num_threads=1"
EXCERPT_LINES = 5

SAFE_NAME = re.compile(r"[A-Za-z0-9_.+-]+")
REFERENCE = re.compile(r"^\s*\.(lib|inc\w*)\s+(.*)$", re.IGNORECASE)
TOKEN = re.compile(r"\"([^\"]*)\"|'([^']*)'|(\S+)")
CONTROL_START = re.compile(r"^\s*\.control\b", re.IGNORECASE)
CONTROL_END = re.compile(r"^\s*\.endc\b", re.IGNORECASE)
OSDI = re.compile(r"^\s*osdi\s+(.+?)\s*$", re.IGNORECASE)
SOURCEPATH = re.compile(r"^\s*(?:set|setcs)\s+sourcepath\s*=\s*\((.*)\)", re.IGNORECASE)
VARIABLE = re.compile(r"\$\{?(PDK_ROOT|PDK)\}?")

# Match these log lines as well as the exit status, because ngspice 45 exits with 0 after a
# failed meas, an unknown command, a missing vector or a dropped element line.
FATAL_LINES = tuple(re.compile(pattern, re.IGNORECASE) for pattern in (
    r"^\s*error\b",
    r"simulation interrupted due to error",
    r"fatal error",
    r"simulation\(s\) aborted",
    r"^\s*doanalyses:",
    r"\bfailed!\s*$",
    r"no such command available",
    r"is not available or has zero length",
    r"undefined parameter",
    r"cannot compute substitute",
    r"could not find a valid modelname",
    r"is not a valid .* line, ignored",
))


@dataclass
class Deck:
    name: str
    text: str
    check: Optional[Callable[[str], object]] = None


PAUSE = re.compile(r"^\s*\d+\s*:\s*condition met: stop\b")


def error_excerpt(log):
    """The log from its first fatal line on, a few lines long; empty for a good run."""
    lines = [line.rstrip() for line in log.splitlines() if line.strip()]
    for number, line in enumerate(lines):
        # A breakpoint set with 'stop when' pauses the analysis, and ngspice reports the pause on the next line
        # as a doAnalyses message, 'pause requested' or 'Too many iterations without convergence'.
        if number and PAUSE.search(lines[number - 1]) and line.lstrip().lower().startswith("doanalyses:"):
            continue
        if any(pattern.search(line) for pattern in FATAL_LINES):
            return lines[number:number + EXCERPT_LINES]
    return []


ANALYSIS = re.compile(r"^\s*(tran|op|dc|ac)\b", re.IGNORECASE)
MODEL_LOAD = re.compile(r"^\s*\.lib\s", re.IGNORECASE)


def deck_counts(text):
    """Model loads (.lib lines of the netlist) and analyses (lines of the control section) of a deck."""
    loads = analyses = 0
    inside_control = False
    for line in text.splitlines():
        if CONTROL_START.match(line):
            inside_control = True
        elif CONTROL_END.match(line):
            inside_control = False
        elif inside_control and ANALYSIS.match(line):
            analyses += 1
        elif not inside_control and MODEL_LOAD.match(line):
            loads += 1
    return loads, analyses


def referenced_paths(text):
    """The path of every .lib and .include line outside .control blocks, in order."""
    paths = []
    inside_control = False
    for line in text.splitlines():
        if CONTROL_START.match(line):
            inside_control = True
            continue
        if CONTROL_END.match(line):
            inside_control = False
            continue
        if inside_control:
            continue
        match = REFERENCE.match(line)
        if not match:
            continue
        tokens = [next(group for group in token.groups() if group is not None)
                  for token in TOKEN.finditer(match.group(2))]
        if match.group(1).lower() == "lib" and len(tokens) < 2:
            continue
        if tokens:
            paths.append(tokens[0])
    return paths


@cache
def ngspice_version(binary):
    output = subprocess.run([binary, "-v"], capture_output=True, text=True, check=True).stdout
    words = [line.strip("* \t") for line in output.splitlines()]
    kept = [line for line in words if line.startswith(("ngspice-", "Compiled", "Creation Date"))]
    if not kept:
        raise KitError(f"{binary} -v: no version line in {output!r}")
    return ", ".join(kept)


class _Files:
    """Digests and references of the files of one batch, so each file is read once per batch."""

    def __init__(self):
        self.entries = {}

    def read(self, path):
        if path not in self.entries:
            data = path.read_bytes()
            text = data.decode("latin-1")
            self.entries[path] = (hashlib.sha256(data).hexdigest(), referenced_paths(text))
        return self.entries[path]


class Pool:
    def __init__(self, kit, build=Path("build"), jobs=None, quiet=False):
        self.kit = kit
        self.build = Path(build)
        self.jobs = jobs or os.cpu_count() or 1
        if self.jobs < 1:
            raise ValueError(f"jobs must be at least 1, not {self.jobs}")
        self.quiet = quiet
        self.binary = shutil.which("ngspice")
        if self.binary is None:
            raise KitError("ngspice is not on PATH")
        self.version = ngspice_version(self.binary)
        self.pdk_root = Path(kit.pdk_root)
        self.pdk = Path(kit.root).resolve()
        self.environment = {**os.environ, "PDK_ROOT": str(self.pdk_root), "PDK": KIT_NAME}

        # simulator set-up
        kit_init = Path(kit.spiceinit).read_text()
        self.spiceinit = kit_init.rstrip("\n") + "\n" + THREAD_LINE + "\n"
        self.spiceinit_digest = hashlib.sha256(self.spiceinit.encode()).hexdigest()
        self.sourcepath = []
        self.osdi = []
        for line in kit_init.splitlines():
            match = SOURCEPATH.match(line)
            if match:
                for word in match.group(1).split():
                    folder = self._substitute(word)
                    if "$" not in folder and Path(folder) not in self.sourcepath:
                        self.sourcepath.append(Path(folder))
            match = OSDI.match(line)
            if match:
                self.osdi.append(Path(self._substitute(match.group(1).strip("'\""))))

        # folders
        self.cache = self.build / "cache"
        self.cache.mkdir(parents=True, exist_ok=True)
        self.folders = queue.Queue()
        for number in range(self.jobs):
            folder = (self.build / "runs" / f"w{number}").resolve()
            folder.mkdir(parents=True, exist_ok=True)
            (folder / ".spiceinit").write_text(self.spiceinit)
            self.folders.put(folder)

        # counters
        self.lock = threading.Lock()
        self.decks_run = 0
        self.cache_hits = 0
        self.ngspice_seconds = 0.0
        self.model_loads = 0
        self.analyses = 0

    def _substitute(self, text):
        values = {"PDK_ROOT": str(self.pdk_root), "PDK": KIT_NAME}
        return VARIABLE.sub(lambda match: values[match.group(1)], text)

    def _show(self, path):
        try:
            return path.relative_to(self.pdk).as_posix()
        except ValueError:
            return str(path)

    def _resolve(self, word, folder):
        path = Path(word).expanduser()
        if path.is_absolute():
            candidates = [path]
        else:
            candidates = ([folder / path] if folder is not None else []) + [base / path for base in self.sourcepath]
        for candidate in candidates:
            if candidate.is_file():
                return Path(os.path.normpath(candidate))
        return None

    # KEY

    def written(self, deck, files=None):
        """The deck as written into its run folder: the key lines, then the deck text."""
        files = files if files is not None else _Files()

        # files ngspice opens
        opened = [(self.spiceinit_digest, ".spiceinit")]
        for path in self.osdi:
            if not path.is_file():
                raise DeckError(f"deck {deck.name}: OSDI file {path} loaded by {self.kit.spiceinit} not found",
                                deck=deck.name)
            opened.append((files.read(path)[0], self._show(path)))
        seen = set()

        def follow(words, folder, source):
            for word in words:
                path = self._resolve(word, folder)
                if path is None:
                    searched = ([str(folder)] if folder is not None else []) + [str(base) for base in self.sourcepath]
                    raise DeckError(f"deck {deck.name}: {word} not found (referenced from {source}; "
                                    f"searched {', '.join(searched)})", deck=deck.name)
                if path in seen:
                    continue
                seen.add(path)
                digest, nested = files.read(path)
                opened.append((digest, self._show(path)))
                follow(nested, path.parent, path)

        follow(referenced_paths(deck.text), None, f"deck {deck.name}")

        # key lines
        header = [f"* simulator {self.version}", f"* pdk {self.pdk}"]
        header += [f"* sha256 {digest} {shown}" for digest, shown in opened]
        # Start decks with a comment line, because the first key line takes the title's place and ngspice
        # reads the deck's own first line as a netlist line.
        return "\n".join(header) + "\n" + deck.text

    def key(self, deck, files=None):
        return hashlib.sha256(self.written(deck, files).encode()).hexdigest()

    # RUN

    def run(self, decks):
        decks = list(decks)
        for deck in decks:
            if not SAFE_NAME.fullmatch(deck.name):
                raise DeckError(f"deck name {deck.name!r} is not safe as a file name", deck=deck.name)
        files = _Files()
        texts = [self.written(deck, files) for deck in decks]
        keys = [hashlib.sha256(text.encode()).hexdigest() for text in texts]

        # cache
        results = [None] * len(decks)
        missing = []
        for index, (deck, key) in enumerate(zip(decks, keys)):
            entry = self.cache / f"{key}.txt"
            if entry.is_file():
                results[index] = entry.read_text()
                with self.lock:
                    self.cache_hits += 1
                self._progress(f"{deck.name}: cached")
            else:
                missing.append(index)
        if not missing:
            return results

        # ngspice
        stop = threading.Event()
        failures = []
        with ThreadPoolExecutor(max_workers=min(self.jobs, len(missing))) as executor:
            futures = {executor.submit(self._run_one, decks[index], texts[index], keys[index], stop): index
                       for index in missing}
            for future in as_completed(futures):
                if future.cancelled():
                    continue
                deck = decks[futures[future]]
                try:
                    outcome = future.result()
                except Exception as error:
                    failures.append(error)
                    self._progress(f"{deck.name}: failed")
                    for other in futures:
                        other.cancel()
                    continue
                if outcome is None:
                    continue
                results[futures[future]], seconds = outcome
                self._progress(f"{deck.name}: {seconds:.1f} s")
        if failures:
            raise failures[0]
        return results

    def summary(self):
        return (f"{self.decks_run} decks run and {self.cache_hits} from the cache, ngspice {self.ngspice_seconds:.0f} s "
                f"on {self.jobs} workers, {self.model_loads} model loads, {self.analyses} analyses")

    def _progress(self, line):
        if not self.quiet:
            print(line, file=sys.stderr, flush=True)

    def _run_one(self, deck, text, key, stop):
        if stop.is_set():
            return None
        folder = self.folders.get()
        try:
            return self._simulate(deck, text, key, folder)
        except BaseException:
            # Set the stop flag here rather than in the caller, because this worker takes its next deck
            # before the caller hears of the failure.
            stop.set()
            raise
        finally:
            self.folders.put(folder)

    def _simulate(self, deck, text, key, folder):
        deck_path = folder / f"{deck.name}.sp"
        log_path = folder / f"{deck.name}.log"
        result_path = folder / RESULT
        for old in (result_path, log_path):
            old.unlink(missing_ok=True)
        deck_path.write_text(text)

        start = time.perf_counter()
        process = subprocess.run([self.binary, "-b", deck_path.name, "-o", log_path.name], cwd=folder,
                                 env=self.environment, stdin=subprocess.DEVNULL, capture_output=True, text=True)
        seconds = time.perf_counter() - start
        with self.lock:
            self.decks_run += 1
            self.ngspice_seconds += seconds
            loads, analyses = deck_counts(text)
            self.model_loads += loads
            self.analyses += analyses

        # failure
        log = log_path.read_text(errors="replace") if log_path.is_file() else ""
        reasons = []
        if process.returncode != 0:
            reasons.append(f"exit status {process.returncode}")
        excerpt = error_excerpt(log)
        if excerpt:
            reasons.append("error in the log")
        if not result_path.is_file():
            reasons.append(f"no {RESULT}")
        elif not result_path.read_text().strip():
            reasons.append(f"{RESULT} is empty")
        if reasons:
            if not excerpt:
                excerpt = [line for line in process.stderr.splitlines() if line.strip()][:EXCERPT_LINES]
            lines = "".join(f"\n    {line}" for line in excerpt)
            raise DeckError(f"deck {deck.name} failed ({', '.join(reasons)}): {deck_path}, log {log_path}{lines}",
                            deck=deck_path)

        # check
        result = result_path.read_text()
        if deck.check is not None:
            try:
                deck.check(result)
            except Exception as error:
                raise DeckError(f"deck {deck.name} failed its check ({error}): {deck_path}, log {log_path}",
                                deck=deck_path) from error

        # store
        write_atomic(self.cache / f"{key}.txt", result)

        # Remove a good run's files, because its result lives in the cache and the folder would otherwise grow
        # with every deck.
        for path in (deck_path, log_path, result_path):
            path.unlink(missing_ok=True)
        return result, seconds


def run_each(pool, decks):
    """Results of the decks, or for a deck that ngspice stops, the DeckError. Every deck that finished is in the
    cache, so each pass after a failure only runs what is left."""
    outcomes = {}
    left = list(decks)
    while left:
        try:
            for deck, text in zip(left, pool.run(left)):
                outcomes[deck.name] = text
            left = []
        except DeckError as error:
            failed = [deck for deck in left if str(error.deck).endswith(f"{deck.name}.sp") or error.deck == deck.name]
            if not failed:
                raise
            outcomes[failed[0].name] = error
            left = [deck for deck in left if deck is not failed[0]]
    return [outcomes[deck.name] for deck in decks]
