import os
import shutil

import pytest

from andonreset import sarbench
from andonreset.sarbench import BenchError

CASES = os.path.join(os.path.dirname(__file__), "cases")


def case(name):
    with open(os.path.join(CASES, name)) as f:
        return f.read()


def test_known_output():
    assert sarbench.parse(case("sarbench_good.txt")) == {"failures": 0, "cases": 29, "reset_unknown_bits": 0}


def test_failing_bench_is_read_not_refused():
    # the polarity fault: the figures carry the failures, the parser does not hide them
    assert sarbench.parse(case("sarbench_failing.txt")) == {"failures": 45, "cases": 29, "reset_unknown_bits": 0}


@pytest.mark.parametrize("name", ["sarbench_garbled.txt", "sarbench_cut.txt", "sarbench_miscount.txt",
                                  "sarbench_repeated.txt"])
def test_garbled_or_cut_output_fails(name):
    with pytest.raises(BenchError):
        sarbench.parse(case(name))


def test_missing_output_fails():
    with pytest.raises(BenchError):
        sarbench.parse("")
    with pytest.raises(BenchError):
        sarbench.parse("end\n")


needs_icarus = pytest.mark.skipif(not (shutil.which("iverilog") and shutil.which("vvp")), reason="no Icarus")


@needs_icarus
def test_compile_failure_fails(tmp_path):
    sources = (os.path.join(CASES, "sar_broken.sv"),) + sarbench.SOURCES[1:]
    with pytest.raises(BenchError):
        sarbench.run(str(tmp_path), sources)


@needs_icarus
def test_missing_source_fails(tmp_path):
    with pytest.raises(BenchError):
        sarbench.run(str(tmp_path), ("rtl/no_such_file.sv",) + sarbench.SOURCES[1:])


def test_main_without_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert sarbench.main() != 0
