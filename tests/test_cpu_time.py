import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

from cpu_time import analysis_seconds


def test_the_last_analysis_time_is_taken():
    log = "Total analysis time (seconds) = 3.5\nnoise\nTotal analysis time (seconds) = 195.412\n"
    assert analysis_seconds(log) == pytest.approx(195.412)


def test_a_log_without_rusage_fails():
    with pytest.raises(ValueError):
        analysis_seconds("Total elapsed time (seconds) = 20.7\n")
