import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

# stands in for signoff: writes its arguments and the pool variables, one line a call
SIGNOFF = f"""#!{sys.executable}
import os, sys
with open(sys.argv[0] + ".calls", "a") as calls:
    calls.write(" ".join(sys.argv[1:]) + f" | {{os.environ.get('BAZLO_POOL')}} {{os.environ.get('BAZLO_POOL_TOKENS')}}\\n")
"""


def make(cores, *arguments):
    # nproc takes its count from OMP_NUM_THREADS, which stands for a machine of that many cores
    environment = dict(os.environ, OMP_NUM_THREADS=str(cores))
    # a make run above this test hands down its flags and command-line variables, so they are dropped
    for name in ("BAZLO_POOL", "BAZLO_POOL_TOKENS", "MAKEFLAGS", "MFLAGS", "MAKELEVEL", "JOBS", "TOKENS"):
        environment.pop(name, None)
    result = subprocess.run(["make", "-s", "--no-print-directory", *arguments], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "arithmetic" not in result.stderr
    return result.stdout


@pytest.mark.parametrize("cores, jobs", [(1, 1), (2, 1), (4, 2), (8, 5)])
def test_slots_and_tokens_add_up_to_the_cores(cores, jobs):
    split = make(cores, "--eval", "pool-split: ; @echo $(JOBS) $(TOKENS)", "pool-split").split()
    assert [int(value) for value in split] == [jobs, cores - jobs]


@pytest.mark.parametrize("target", ["signoff", "dcc", "blocks", "lock"])
def test_signoff_targets_get_the_pool_and_the_slots(tmp_path, target):
    program = tmp_path / "signoff"
    program.write_text(SIGNOFF)
    program.chmod(0o755)

    # the prerequisites and the lock plot are left out, so only the signoff calls run
    make(2, "-o", "deps", "-o", "tools", "-o", "layout", target, f"SIGNOFF={program}", "PYTHON=true")
    calls = (tmp_path / "signoff.calls").read_text().splitlines()
    assert calls
    for call in calls:
        arguments, pool = call.split(" | ")
        assert " -j 1" in f" {arguments} " and pool == f"{ROOT / 'build' / 'pool'} 1"


def test_other_targets_get_no_pool():
    printed = make(8, "--eval", "pool-probe: ; @echo [$$BAZLO_POOL] [$$BAZLO_POOL_TOKENS]", "pool-probe")
    assert printed.strip() == "[] []"
