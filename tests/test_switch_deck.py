import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "ip"))
import tunrosc_trim  # noqa: E402


def test_bit0_resistors_follow_the_trim_string():
    deck = (ROOT / "benches/switches.sp").read_text()
    lengths = re.findall(r"^xbit0_r\d .* l=([0-9.]+)$", deck, re.M)
    assert len(lengths) == 2
    assert {float(length) for length in lengths} == {tunrosc_trim.BIT_LENGTHS[0]}
