import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import gen_netlists  # noqa: E402


def test_committed_netlists_match_their_generator():
    for path, text in gen_netlists.outputs().items():
        assert (ROOT / path).read_text() == text, f"{path} differs from scripts/gen_netlists.py; run make netlists"


def test_every_cell_has_its_lnpn_and_probes():
    cells = gen_netlists.CELLS
    top = gen_netlists.rail_clamp()
    probes = "".join(gen_netlists.probes())
    assert top.count(" lnpn w=") == cells
    assert " m=" not in top
    for k in range(cells):
        assert f"Xq{k} vdd_array b{k} vss_array lnpn" in top
        assert f"Erlim{k} rlim{k} 0 xdut.trig xdut.b{k} 1" in probes
        assert f"icol{k}" in probes
