# ----------------------------------------------------------------------------
# test_ktc.py    noise integration against kT/C of a kit RC
# ----------------------------------------------------------------------------

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from pukeko import measure

ROOT = Path(__file__).resolve().parent.parent
BOLTZMANN = 1.380649e-23

# cap_cmim: 1.5 fF/um2 of area and 40 aF/um of edge at typical.
CAPACITANCE = 10 * 10 * 1.5e-15 + 4 * 10 * 40e-18


def test_rppd_and_cap_cmim_give_kt_over_c(tmp_path):
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not installed")
    kit = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2/libs.tech/ngspice"
    if not kit.is_dir():
        pytest.fail(f"no ihp-sg13g2 models under PDK_ROOT ({kit})")
    (tmp_path / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\n"
                                         + "".join(f"osdi {path}\n" for path in sorted((kit / "osdi").glob("*.osdi"))))
    models = kit / "models"
    deck = (f"* ktc at tt\n.lib {models}/cornerRES.lib res_typ\n.lib {models}/cornerCAP.lib cap_typ\n"
            + (ROOT / "benches/checks/ktc.sp").read_text().split("\n", 1)[1])
    (tmp_path / "ktc.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "ktc.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120,
                          env=os.environ | {"SPICE_USERINIT_DIR": str(tmp_path)})
    assert "Using SPARSE" in done.stdout, done.stdout + done.stderr
    data = measure.read_table(tmp_path / "ktc_spectrum.dat")
    rms = measure.integrated_noise(data["frequency"], data["onoise_spectrum"])
    printed = float(re.search(r"onoise_total = (\S+)", done.stdout)[1])
    expected = math.sqrt(BOLTZMANN * (27 + 273.15) / CAPACITANCE)
    assert rms == pytest.approx(expected, rel=0.02)
    assert rms == pytest.approx(printed, rel=0.01)

    # The low-frequency density is the resistor's own 4kTR, so rppd is not silent.
    resistor = 62e3
    assert data["onoise_spectrum"][0] == pytest.approx(math.sqrt(4 * BOLTZMANN * (27 + 273.15) * resistor), rel=0.1)
