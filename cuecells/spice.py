"""Batch ngspice runs for benches and sizing, and the readers of their wrdata files and printed values.

Every deck runs in its own folder beside a copy of the kit's .spiceinit, with
PDK set and one thread. A run fails loudly: a non-zero exit, an error line in
ngspice's output, a run past its time-out, or a missing or unreadable output
file raises SpiceError. numpy is imported only where an array is returned, so
the sign-off's post steps read wrdata files with the standard library alone.
"""

import math
import os
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from cuecells.kit import LIBRARIES, NAME as PDK, check_section

DECK_NAME = "deck.sp"
LOG_NAME = "ngspice.log"

# far above any run of ours; the sign-off allows 30 minutes a run
TIMEOUT_S = 1800.0

_THREAD_LINE = re.compile(r"^\s*set\s+num_threads\s*=\s*1\s*$", re.IGNORECASE | re.MULTILINE)


class SpiceError(RuntimeError):
    pass


@dataclass(frozen=True)
class Job:
    deck: str
    folder: Path
    outputs: tuple[str, ...] = ()
    timeout_s: float = TIMEOUT_S


def kit_spiceinit() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SpiceError("PDK_ROOT is not set")
    path = Path(root) / PDK / "libs.tech" / "ngspice" / ".spiceinit"
    if not path.is_file():
        raise SpiceError(f"kit .spiceinit not found at {path}")
    return path


def _control_block(deck: str) -> str:
    match = re.search(r"^\s*\.control\b(.*?)^\s*\.endc\b", deck, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    return match.group(1) if match else ""


def _error_lines(text: str) -> list[str]:
    # An analysis that ngspice gives up on (time step too small) prints no error line of its own,
    # and the control block goes on with the truncated vectors.
    return [line for line in text.splitlines() if "Error" in line or "error:" in line or "simulation(s) aborted" in line]


def _text(output) -> str:
    if output is None:
        return ""
    return output.decode(errors="replace") if isinstance(output, bytes) else output


def read_rows(path) -> list[list[float]]:
    """Columns of numbers as written by wrdata, one list per line."""
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"output file missing: {path}")

    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        try:
            row = [float(field) for field in line.split()]
        except ValueError:
            raise SpiceError(f"{path}:{number}: not a row of numbers: {line.strip()!r}") from None
        if rows and len(row) != len(rows[0]):
            raise SpiceError(f"{path}:{number}: {len(row)} columns, expected {len(rows[0])}")
        if not all(math.isfinite(value) for value in row):
            raise SpiceError(f"{path}:{number}: non-finite value")
        rows.append(row)

    if not rows:
        raise SpiceError(f"output file empty: {path}")
    return rows


def read_deck_value(path, name: str) -> float:
    """The value of one `name = number` line that a deck wrote."""
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"deck value file missing: {path}")
    values = []
    for line in path.read_text().splitlines():
        key, sep, value = line.partition("=")
        if sep and key.strip() == name:
            try:
                values.append(float(value))
            except ValueError:
                raise SpiceError(f"{path}: {name} is not a number: {value.strip()!r}") from None
    if len(values) != 1:
        raise SpiceError(f"{path}: expected one {name} line, found {len(values)}")
    return values[0]


def read_wrdata(path):
    """A wrdata file as a numpy array, one row per line."""
    import numpy as np

    return np.array(read_rows(path))


def run_deck(deck: str, folder, outputs=(), timeout_s: float = TIMEOUT_S) -> dict:
    """Run one deck in folder and return its wrdata outputs by file name, as numpy arrays."""
    if not _THREAD_LINE.search(_control_block(deck)):
        raise SpiceError("deck has no 'set num_threads=1' in its .control block")

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(kit_spiceinit(), folder / ".spiceinit")
    (folder / DECK_NAME).write_text(deck)

    # stale outputs from an earlier run must not pass for new ones
    for name in outputs:
        (folder / name).unlink(missing_ok=True)

    env = dict(os.environ, PDK=PDK, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(
            ["ngspice", "-b", DECK_NAME],
            cwd=folder,
            env=env,
            capture_output=True,
            text=True,
            timeout=timeout_s,
        )
    except FileNotFoundError:
        raise SpiceError("ngspice not found on PATH") from None
    except subprocess.TimeoutExpired as expired:
        # captured output comes as bytes here, whatever text= says
        (folder / LOG_NAME).write_text("".join(_text(part) for part in (expired.stdout, expired.stderr)))
        raise SpiceError(f"ngspice ran past its time-out of {timeout_s:g} s in {folder}") from None

    log = result.stdout + result.stderr
    (folder / LOG_NAME).write_text(log)

    errors = _error_lines(log)
    if result.returncode != 0:
        tail = errors or log.strip().splitlines()[-3:]
        raise SpiceError(f"ngspice exited with {result.returncode} in {folder}: " + " | ".join(tail[:5]))
    if errors:
        raise SpiceError(f"ngspice reported errors in {folder}: " + " | ".join(errors[:5]))

    return {name: read_wrdata(folder / name) for name in outputs}


def run_many(jobs, workers: int, failures: dict | None = None) -> list[dict | None]:
    """Run jobs with at most `workers` ngspice processes at a time, results in job order.

    A failed run raises, unless failures is given: then its result is None and failures[index]
    holds the error.
    """
    jobs = list(jobs)
    if workers < 1:
        raise ValueError(f"workers must be at least 1, got {workers}")
    folders = [Path(job.folder).resolve() for job in jobs]
    if len(set(folders)) != len(folders):
        raise ValueError("every job needs its own folder")

    # each thread only waits on its own ngspice child, so threads bound the process count
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(run_deck, job.deck, job.folder, job.outputs, job.timeout_s) for job in jobs]
        try:
            results = []
            for index, future in enumerate(futures):
                try:
                    results.append(future.result())
                except SpiceError as error:
                    if failures is None:
                        raise
                    failures[index] = str(error)
                    results.append(None)
            return results
        except BaseException:
            for future in futures:
                future.cancel()
            raise


def replace_once(text: str, old: str, new: str) -> str:
    """A deck's text with the one line old replaced; a line missing or repeated is an error."""
    if text.count(old) != 1:
        raise ValueError(f"the bench must hold the line {old!r} exactly once")
    return text.replace(old, new)


def with_section(text: str, section: str) -> str:
    """A bench's text with the typical section of each corner library replaced by section."""
    for library in LIBRARIES:
        text = replace_once(text, f".lib {library} mos_tt", f".lib {library} {check_section(section)}")
    return text
