import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "lib"))
sys.path.insert(0, str(ROOT / "benches" / "lock"))

import dco_points  # noqa: E402
import lock  # noqa: E402
import loop_blocks  # noqa: E402

DECK_FILES = ["benches/bbpd/bbpd_tb.sp", "benches/bias/bias_tb.sp", "benches/cml_buf/cml_buf_tb.sp",
              "benches/cml_div/phases_tb.sp", "benches/cml_div/headroom_tb.sp", "benches/dco/dco_tran.sp",
              "benches/tspc_div/tran.sp", "benches/tspc_div/cin.sp", "benches/tspc_div/chain_tb.sp"]
RELTOL = "2e-4"


def reltols(text):
    """Every reltol given on an .option line of a deck."""
    values = []
    for line in text.splitlines():
        if re.match(r"\s*\.options?\b", line, re.IGNORECASE):
            values += re.findall(r"\breltol\s*=\s*(\S+)", line, re.IGNORECASE)
    return values


def test_reltols_reads_option_lines_only():
    assert reltols(".option method=trap reltol=2e-4\n.tran 1p 1n\n") == ["2e-4"]
    assert reltols("* .option reltol=1e-3\n.options RELTOL = 1e-3 vntol=1e-4\n") == ["1e-3"]
    assert reltols(".tran 1p 1n\n") == []


@pytest.mark.parametrize("text", [(ROOT / name).read_text() for name in DECK_FILES]
                         + [dco_points.DECK, loop_blocks.DIVIDER_DECK, loop_blocks.CODE_DECK,
                            "\n".join(lock.control("lock.raw", ["v(ref)"], 1e-9, 1e-12))],
                         ids=DECK_FILES + ["dco_points", "divider", "code", "lock"])
def test_every_block_deck_has_the_one_solver_setting(text):
    assert reltols(text) == [RELTOL]


def test_every_deck_that_runs_the_oscillator_has_the_one_step_cap():
    # 100 points a 6 GHz cycle: at 50 points and at 2.5 ps the kit cards stall
    # the step at ff and -40 C (see the design failures)
    assert dco_points.STEPS_PER_CYCLE == loop_blocks.STEPS_PER_CYCLE == 100
    assert lock.MAX_STEP == pytest.approx(1 / (100 * 6e9))
    assert loop_blocks.DETECTOR_MAX_STEP <= 2e-12
