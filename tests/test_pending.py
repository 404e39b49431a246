"""The pending list: every open item has a key and a reason."""

import re
import tomllib

from tests.conftest import ROOT

PENDING = ROOT / "signoff" / "pending"
LIMITS = tomllib.loads((ROOT / "signoff" / "dco.limits.toml").read_text())


def rows():
    out = []
    for line in PENDING.read_text().splitlines():
        if not line.strip():
            continue
        key, _, reason = line.partition(" ")
        out.append((key, reason.strip()))
    return out


def test_every_row_has_a_key_and_a_reason():
    for key, reason in rows():
        assert re.fullmatch(r"[a-z0-9_*-]+(:[a-z0-9_*-]+){1,2}", key), key
        assert len(reason) > 10, key


def test_keys_are_unique():
    keys = [k for k, _ in rows()]
    assert len(keys) == len(set(keys))


def test_stretch_rows_stay_off_signoff_keys():
    stretch = {s["name"] for s in LIMITS["spec"] if s.get("stretch")}
    for key, _ in rows():
        if key.startswith("dco:spec:"):
            assert key.split(":")[2] not in stretch, key
    own = {k.split(":")[1] for k, _ in rows() if k.startswith("stretch:")}
    print("stretch rows listed:", sorted(own))
    assert own <= stretch
