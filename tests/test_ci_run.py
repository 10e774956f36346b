"""CI job on a fresh clone"""

import re
import shutil
import subprocess
from collections import namedtuple
from pathlib import Path

import pytest

ROOT = Path(__file__).parents[1]
CASES = Path(__file__).parent / "cases"
SANDBOX_FILES = (".ci/run", ".ci/tools", "README.md", "signoff/pending")
STUBS = ("python3.11", "magic", "netgen", "klayout", "ngspice", "xschem", "signoff", "make", "python")
TREE_STEPS = ["make", "make check-matching", "make check-implants", "make datasheet",
              "signoff run signoff/tcam.toml", "python -m gosmatch.runtime build/signoff/tcam"]
FRESH_VARIABLES = {"PATH", "PDK_ROOT", "HOME"}
SHELL_VARIABLES = {"PWD", "OLDPWD", "SHLVL", "_"}
TIMES_LINE = re.compile(r"\d+m\d+\.\d+s \d+m\d+\.\d+s")

Run = namedtuple("Run", "folder home variables command")
Job = namedtuple("Job", "status output runs tree tmpdir")


def readme_test_command(readme=ROOT / "README.md"):
    """The second command of the README's Set-up code block, without its comment."""
    sections = re.split(r"^## ", readme.read_text(), flags=re.M)
    setup = [section for section in sections if section.startswith("Set-up\n")]
    if not setup:
        raise ValueError(f"{readme} has no '## Set-up' section")
    block = re.search(r"^```\n(.*?)^```", setup[0], flags=re.M | re.S)
    if not block:
        raise ValueError(f"the Set-up section of {readme} has no code block")
    commands = [line.split("#", 1)[0].strip() for line in block.group(1).splitlines()]
    commands = [command for command in commands if command]
    if len(commands) < 2:
        raise ValueError(f"the Set-up code block of {readme} holds {len(commands)} commands, not two")
    return commands[1]


def read_log(log):
    """The runs that the stubs logged, or None if no stub wrote the log."""
    if not log.exists():
        return None
    runs = []
    for number, line in enumerate(log.read_text().splitlines(), 1):
        fields = line.split("\t")
        if len(fields) != 4:
            raise ValueError(f"line {number} of {log} has {len(fields)} fields, not 4: {line!r}")
        folder, home, variables, command = fields
        runs.append(Run(folder, home, set(variables.split()), command))
    return runs


def stub_folder(folder, log, test_command, fail_test=False):
    """A PATH folder of stubs that log each call, with the real python3.11 for -c."""
    real_python = shutil.which("python3.11")
    assert real_python, "python3.11 is not on PATH"
    folder.mkdir()
    for tool in STUBS:
        lines = ["#!/bin/sh",
                 f"printf '%s\\t%s\\t%s\\t%s\\n' \"$(pwd -P)\" \"${{HOME-}}\" "
                 f"\"$(env | cut -d= -f1 | tr '\\n' ' ')\" \"{tool}${{*:+ $*}}\" >> '{log}'"]
        if tool == "python3.11":
            lines.append(f"[ \"$1\" = -c ] && exec '{real_python}' \"$@\"")
        if tool == "make":
            lines.append("[ $# -eq 0 ] && mkdir -p .venv/bin && : > .venv/bin/activate")
            if fail_test:
                lines += [f"if [ \"make $*\" = '{test_command}' ]; then",
                          "    case \"$(pwd -P)\" in */gosmatch-fresh.*/gosmatch) exit 1 ;; esac",
                          "fi"]
        lines.append("exit 0")
        stub = folder / tool
        stub.write_text("\n".join(lines) + "\n")
        stub.chmod(0o755)
    return f"{folder}:/usr/bin:/bin"


def sandbox(folder, patch=None):
    """A git repository that holds the CI scripts, the README and the open items, patched if given."""
    for name in SANDBOX_FILES:
        (folder / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(ROOT / name, folder / name)

    # apply the deliberate test bug
    if patch:
        result = subprocess.run(["patch", "-p1", "-i", str(CASES / patch)], cwd=folder,
                                capture_output=True, text=True)
        assert result.returncode == 0, f"{patch} does not apply to .ci/run:\n{result.stdout}{result.stderr}"

    # commit without any global git configuration
    git = ["git", "-c", "user.name=sandbox", "-c", "user.email=sandbox@localhost",
           "-c", "commit.gpgsign=false"]
    environment = {"PATH": "/usr/bin:/bin", "GIT_CONFIG_NOSYSTEM": "1", "HOME": str(folder)}
    for command in (["init", "--quiet"], ["add", "--all"], ["commit", "--quiet", "-m", "sandbox"]):
        subprocess.run(git + command, cwd=folder, env=environment, check=True)
    return folder


def run_job(tmp_path, patch=None, fail_test=False):
    """Run .ci/run in a sandbox with stub tools and a fake kit; return what it did."""
    tmp_path = tmp_path.resolve()
    test_command = readme_test_command()
    tree = sandbox(tmp_path / "tree", patch)
    log = tmp_path / "log"
    path = stub_folder(tmp_path / "bin", log, test_command, fail_test)

    # make the fake kit and the job's TMPDIR
    magic = tmp_path / "kit" / "sky130A" / "libs.tech" / "magic"
    magic.mkdir(parents=True)
    (magic / "sky130A.magicrc").touch()
    tmpdir = tmp_path / "tmp"
    tmpdir.mkdir()

    # run the job with no HOME, as CI does
    environment = {"PATH": path, "PDK_ROOT": str(tmp_path / "kit"), "TMPDIR": str(tmpdir)}
    print(f"running .ci/run in {tree}" + (f" with {patch}" if patch else "")
          + (f", '{test_command}' failing on the fresh clone" if fail_test else ""))
    result = subprocess.run(["/bin/bash", ".ci/run"], cwd=tree, env=environment,
                            capture_output=True, text=True, timeout=120)
    print(result.stdout + result.stderr, end="")
    print(f"exit status {result.returncode}")
    runs = read_log(log)
    for run in runs or []:
        print(f"logged '{run.command}' in {run.folder} with HOME={run.home or '(unset)'}")
    return Job(result.returncode, result.stdout, runs, str(tree), str(tmpdir))


def job_faults(job, test_command):
    """Every way in which the job departs from what CI needs, as messages."""
    faults = []
    if job.status != 0:
        faults.append(f"the job exited with status {job.status}")
    if job.runs is None:
        return faults + ["no stub was called, so the log is missing"]

    # the test command, exactly once, on the fresh clone and its empty home
    clone = re.compile(re.escape(job.tmpdir) + r"/gosmatch-fresh\.[^/]+/gosmatch")
    tested = [run for run in job.runs if run.command == test_command]
    on_clone = [run for run in tested if clone.fullmatch(run.folder)]
    if len(on_clone) != 1:
        faults.append(f"'{test_command}' ran {len(on_clone)} times on the fresh clone, not once")
    for run in on_clone:
        home = str(Path(run.folder).parent / "home")
        if run.home != home:
            faults.append(f"'{test_command}' ran on the fresh clone with HOME={run.home or '(unset)'}, "
                          f"not the clone's empty home {home}")
        extra = run.variables - FRESH_VARIABLES - SHELL_VARIABLES
        if extra:
            faults.append(f"'{test_command}' ran on the fresh clone with {', '.join(sorted(extra))} set")
    for run in tested:
        if run.folder == job.tree:
            faults.append(f"'{test_command}' ran in the tree")
        elif not clone.fullmatch(run.folder):
            faults.append(f"'{test_command}' ran in {run.folder}")

    # the tree steps, in order
    steps = [run.command for run in job.runs if run.folder == job.tree and run.command != test_command
             and not run.command.startswith("python3.11 -c ")]
    if steps != TREE_STEPS:
        faults.append(f"the tree ran {steps}, not {TREE_STEPS}")

    # the time of each step and the CPU times at the end
    lines = job.output.splitlines()
    for step in TREE_STEPS:
        if not any(re.fullmatch(rf"ci: {re.escape(step)} took \d+ s, CPU \d+ s user and \d+ s system", line)
                   for line in lines):
            faults.append(f"no 'ci: {step} took N s, CPU ...' line in the output")
    if len(lines) < 2 or not all(TIMES_LINE.fullmatch(line) for line in lines[-2:]):
        faults.append("the output does not end with the two lines of times")
    return faults


def test_job_runs_tests_once_on_fresh_clone(tmp_path):
    test_command = readme_test_command()
    print(f"README test command: {test_command}")
    faults = job_faults(run_job(tmp_path), test_command)
    print(f"faults: {faults}")
    assert faults == []


@pytest.mark.parametrize("patch, expected", [
    ("ci_run_test_in_tree.patch", ["'{command}' ran 0 times on the fresh clone, not once",
                                   "'{command}' ran in the tree"]),
    ("ci_run_test_dropped.patch", ["'{command}' ran 0 times on the fresh clone, not once"]),
    ("ci_run_caller_home.patch", ["'{command}' ran on the fresh clone with HOME={tree}/build/home, "
                                  "not the clone's empty home"]),
], ids=["test_in_tree", "test_dropped", "caller_home"])
def test_planted_bug_is_reported(tmp_path, patch, expected):
    test_command = readme_test_command()
    job = run_job(tmp_path, patch)
    faults = job_faults(job, test_command)
    print(f"faults: {faults}")
    for fault in expected:
        fault = fault.format(command=test_command, tree=job.tree)
        assert any(found.startswith(fault) for found in faults), f"no fault starts with {fault!r}"


def test_failing_tests_stop_job(tmp_path):
    test_command = readme_test_command()
    job = run_job(tmp_path, fail_test=True)
    assert job.status != 0
    assert job.runs is not None, "no stub was called, so the log is missing"

    # find the failed run on the clone and nothing after the tool check in the tree
    assert any(run.command == test_command and run.folder != job.tree for run in job.runs)
    in_tree = [run.command for run in job.runs if run.folder == job.tree
               and not run.command.startswith("python3.11 -c ")]
    print(f"run in the tree: {in_tree}")
    assert in_tree == []
    assert "ci: removing .venv and build" not in job.output
    assert list(Path(job.tmpdir).glob("gosmatch-fresh.*")) == []


def test_garbled_log_fails():
    with pytest.raises(ValueError, match=r"line 2 of .*ci_run_garbled.log has 1 fields, not 4"):
        read_log(CASES / "ci_run_garbled.log")


def test_readme_without_setup_block_fails():
    with pytest.raises(ValueError, match="the Set-up section of .* has no code block"):
        readme_test_command(CASES / "ci_run_readme_no_block.md")
