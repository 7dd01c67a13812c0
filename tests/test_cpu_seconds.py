# CPU time helper tests
import os
import shutil
import subprocess
import time

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
HELPER = os.path.join(ROOT, "benches", "cpu_seconds.sh")


def test_reads_the_cpu_time_of_the_calling_ngspice(tmp_path):
    print("helper under ngspice")
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    deck = tmp_path / "deck.sp"
    deck.write_text(f"""* cpu helper test
V1 a 0 SIN(0 1 1e9)
R1 a b 1k
C1 b 0 1p
.control
tran 1p 2u
shell sh {HELPER}
.endc
.end
""")
    started = time.monotonic()
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True)
    wall = time.monotonic() - started
    lines = [line for line in result.stdout.splitlines() if line.startswith("cpu_s = ")]
    assert len(lines) == 1, result.stdout + result.stderr
    seconds = float(lines[0].split("=")[1])
    assert 0.05 < seconds <= wall + 0.05


def test_fails_outside_ngspice():
    print("helper from a plain shell")
    result = subprocess.run(["sh", HELPER], capture_output=True, text=True)
    assert result.returncode == 1
    assert "cpu_s" not in result.stdout
    assert "no ngspice" in result.stderr
