import concurrent.futures
import re
import shutil
import subprocess
from pathlib import Path

SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\nset rndseed=1\n"
DECK = "deck.sp"
LOG = "ngspice.log"

# Lines of an ngspice log that mean the run failed although ngspice may exit with 0. ngspice can write an error
# in the middle of a line (after a carriage return), so the patterns search the whole line.
ERROR_PATTERNS = (
    re.compile(r"\berror\b", re.IGNORECASE),
    re.compile(r"\bfatal\b", re.IGNORECASE),
    re.compile(r"timestep too small", re.IGNORECASE),
    re.compile(r"singular matrix", re.IGNORECASE),
    re.compile(r"no such vector", re.IGNORECASE),
    re.compile(r"unable to open", re.IGNORECASE),
    re.compile(r"could not find", re.IGNORECASE),
    re.compile(r"iteration limit reached", re.IGNORECASE),
    re.compile(r"(gmin|source) stepping failed", re.IGNORECASE),
)


class RunError(RuntimeError):
    """An ngspice run that failed: non-zero exit, an error line in its log, or a missing output file."""


def error_lines(text):
    """The lines of an ngspice log that report an error. Carriage returns split lines too, and the 'Circuit:'
    line, an echo of the deck's title, is not read."""
    return [line.strip() for line in re.split(r"[\r\n]+", text)
            if not line.startswith("Circuit: ") and any(pattern.search(line) for pattern in ERROR_PATTERNS)]


def run(deck, folder, outputs=(), ngspice="ngspice"):
    """Runs the deck text in folder and returns the log; outputs are the files, relative to folder, that the deck
    must write."""
    folder = Path(folder)
    if shutil.which(ngspice) is None:
        raise RunError(f"{folder}: ngspice ({ngspice}) is not on PATH")
    folder.mkdir(parents=True, exist_ok=True)
    # Outputs of an earlier run are removed, so that none passes for this one's.
    for name in outputs:
        (folder / name).unlink(missing_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / DECK).write_text(deck)
    # No time-out: a run ends when ngspice ends.
    done = subprocess.run([ngspice, "-b", DECK], cwd=folder, stdin=subprocess.DEVNULL,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, check=False)
    text = done.stdout.decode("utf-8", errors="replace")
    (folder / LOG).write_text(text)
    if done.returncode != 0:
        raise RunError(f"{folder}: ngspice exited with {done.returncode}; see {folder / LOG}")
    if errors := error_lines(text):
        raise RunError(f"{folder}: ngspice reported {len(errors)} error line(s), first: {errors[0][:200]!r}")
    if missing := [name for name in outputs if not (folder / name).is_file()]:
        raise RunError(f"{folder}: ngspice wrote no {', '.join(missing)}")
    return text


def run_many(jobs, processes, ngspice="ngspice"):
    """Runs (deck, folder) or (deck, folder, outputs) jobs, at most `processes` at a time, and returns their logs
    in the jobs' order. The first failure is raised only after every job has ended."""
    if int(processes) != processes or processes < 1:
        raise ValueError(f"processes must be a whole number of at least 1, not {processes!r}")
    jobs = [tuple(job) for job in jobs]
    with concurrent.futures.ThreadPoolExecutor(max_workers=int(processes)) as pool:
        futures = [pool.submit(run, job[0], job[1], job[2] if len(job) > 2 else (), ngspice) for job in jobs]
        results, failures = [], []
        for future in futures:
            try:
                results.append(future.result())
            except RunError as error:
                failures.append(error)
    if failures:
        more = f" ({len(failures) - 1} more run(s) failed)" if len(failures) > 1 else ""
        raise RunError(f"{failures[0]}{more}") from failures[0]
    return results
