import hashlib
import json
import shutil
from pathlib import Path

import pytest

from oxdroop.bench import reduce
from oxdroop.bench.cache import Cache, CacheError, _canonical, cache_key, key_inputs, model_files

LIBRARY = """* fake model library
.lib tt
.param corner_factor=1
.include "models/fet.spice"
.lib other.lib shared
.endl tt

.lib ss
.include models/missing.spice
.endl ss
"""

OTHER = """.lib shared
.inc ../extra/shared.spice
.endl shared

.lib unused
.include never.spice
.endl unused
"""


def write(path: Path, text: str):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


@pytest.fixture
def kit(tmp_path):
    root = tmp_path / "kit"
    write(root / "lib" / "fake.lib.spice", LIBRARY)
    write(root / "lib" / "other.lib", OTHER)
    write(root / "lib" / "models" / "fet.spice", ".model nfet nmos level=1 vto=0.45\n")
    write(root / "extra" / "shared.spice", ".param shared_factor=1.0\n")
    write(root / "cell.spice", ".subckt inv A Y VPWR VGND\n.ends\n")
    return root


def inputs_for(root: Path, code_files: list[Path]) -> dict:
    return key_inputs(deck="test deck\n.tran {step} {stop}\n", params={"step": 1e-12, "stop": 2e-9},
                      netlist=root / "cell.spice", corner="tt_025C_1v80", ngspice_version="ngspice-45",
                      lib_path=root / "lib" / "fake.lib.spice", section="tt", init=["set ngbehavior=hsa"],
                      options={"gmin": 1e-15}, code_files=code_files)


VALUE = {"supply": 1.8, "crossings": [1e-10, 2e-10]}


def stored(cache: Cache, inputs: dict) -> Path:
    cache.put(inputs, VALUE)
    return cache.root / f"{cache_key(inputs)}.json"


def entry(inputs: dict, value: dict) -> str:
    digest = hashlib.sha256(_canonical(value).encode("utf-8")).hexdigest()
    return json.dumps({"inputs": inputs, "value": value, "digest": digest})


# MODEL FILES

def test_model_files_follow_sections_and_includes(kit):
    files = model_files(kit / "lib" / "fake.lib.spice", "TT")
    names = [path.relative_to(kit.resolve()).as_posix() for path in files]
    assert names == ["lib/fake.lib.spice", "lib/models/fet.spice", "lib/other.lib", "extra/shared.spice"]


def test_missing_include_fails(kit):
    with pytest.raises(CacheError, match="missing.spice not found"):
        model_files(kit / "lib" / "fake.lib.spice", "ss")


def test_missing_section_fails(kit):
    with pytest.raises(CacheError, match="no section ff"):
        model_files(kit / "lib" / "fake.lib.spice", "ff")


def test_unclosed_section_fails(kit):
    write(kit / "lib" / "other.lib", ".lib shared\n.include ../extra/shared.spice\n")
    with pytest.raises(CacheError, match="left open"):
        model_files(kit / "lib" / "fake.lib.spice", "tt")


# KEY

def test_equal_inputs_hit(kit, tmp_path):
    cache = Cache(tmp_path / "cache")
    code = [Path(reduce.__file__)]
    cache.put(inputs_for(kit, code), VALUE)
    assert cache.get(inputs_for(kit, code)) == VALUE


def test_changed_include_byte_misses(kit, tmp_path):
    cache = Cache(tmp_path / "cache")
    code = [Path(reduce.__file__)]
    cache.put(inputs_for(kit, code), VALUE)

    changed = tmp_path / "changed"
    shutil.copytree(kit, changed)
    write(changed / "extra" / "shared.spice", ".param shared_factor=1.1\n")
    assert cache_key(inputs_for(changed, code)) != cache_key(inputs_for(kit, code))
    assert cache.get(inputs_for(changed, code)) is None

    copy = tmp_path / "copy"
    shutil.copytree(kit, copy)
    assert cache.get(inputs_for(copy, code)) == VALUE


def test_changed_code_byte_misses(kit, tmp_path):
    cache = Cache(tmp_path / "cache")
    source = Path(reduce.__file__).read_bytes()
    original = tmp_path / "original" / "reduce.py"
    changed = tmp_path / "changed" / "reduce.py"
    original.parent.mkdir()
    changed.parent.mkdir()
    original.write_bytes(source)
    changed.write_bytes(source[:-1] + b" ")

    cache.put(inputs_for(kit, [original]), VALUE)
    assert cache.get(inputs_for(kit, [changed])) is None
    assert cache.get(inputs_for(kit, [original])) == VALUE


def test_float_parameters_change_the_key(kit):
    inputs = inputs_for(kit, [])
    nudged = dict(inputs, params={"step": 1.0000000000000002e-12, "stop": 2e-9})
    assert cache_key(inputs) != cache_key(nudged)


def test_nan_in_inputs_fails(kit):
    inputs = dict(inputs_for(kit, []), params={"step": float("nan")})
    with pytest.raises(CacheError, match="not plain JSON"):
        cache_key(inputs)


# STORE

def test_half_written_temporary_is_never_read(kit, tmp_path):
    cache = Cache(tmp_path / "cache")
    inputs = inputs_for(kit, [])
    key = cache_key(inputs)
    whole = json.dumps({"inputs": inputs, "value": VALUE})
    cache.root.mkdir()
    (cache.root / f".{key}.x1y2z3.tmp").write_text(whole[: len(whole) // 2])
    assert cache.get(inputs) is None

    cache.put(inputs, VALUE)
    assert cache.get(inputs) == VALUE
    assert sorted(path.name for path in cache.root.iterdir()) == sorted([f".{key}.x1y2z3.tmp", f"{key}.json"])


def test_garbled_file_raises(kit, tmp_path):
    cache = Cache(tmp_path / "cache")
    inputs = inputs_for(kit, [])
    cache.put(inputs, VALUE)
    path = cache.root / f"{cache_key(inputs)}.json"
    path.write_text(path.read_text()[:-7])
    with pytest.raises(CacheError, match="not valid JSON"):
        cache.get(inputs)


def test_stale_inputs_miss_and_are_replaced(kit, tmp_path):
    cache = Cache(tmp_path / "cache")
    inputs = inputs_for(kit, [])
    path = cache.root / f"{cache_key(inputs)}.json"
    cache.root.mkdir()
    path.write_text(entry(dict(inputs, corner="ss_n40C_1v28"), {"supply": 1.28}))
    assert cache.get(inputs) is None

    cache.put(inputs, VALUE)
    assert cache.get(inputs) == VALUE


def test_edited_crossing_is_refused_and_moved_aside(kit, tmp_path):
    cache = Cache(tmp_path / "cache")
    inputs = inputs_for(kit, [])
    path = stored(cache, inputs)
    document = json.loads(path.read_text())
    document["value"]["crossings"][1] += 20e-12
    path.write_text(json.dumps(document))

    with pytest.raises(CacheError, match="does not match its digest") as refusal:
        cache.get(inputs)
    refused = path.with_name(path.name + ".refused")
    assert str(path) in str(refusal.value) and str(refused) in str(refusal.value)
    assert "simulates the point again" in str(refusal.value)
    assert not path.exists() and json.loads(refused.read_text()) == document


def test_refused_entry_is_a_miss_next_time(kit, tmp_path):
    cache = Cache(tmp_path / "cache")
    inputs = inputs_for(kit, [])
    path = stored(cache, inputs)
    path.write_text(path.read_text().replace("1.8", "1.9"))
    with pytest.raises(CacheError):
        cache.get(inputs)
    assert cache.get(inputs) is None

    cache.put(inputs, dict(VALUE, supply=1.9))
    assert cache.get(inputs) == dict(VALUE, supply=1.9)

    path.write_text("{")
    with pytest.raises(CacheError):
        cache.get(inputs)
    assert path.with_name(path.name + ".refused").read_text() == "{"


def test_truncated_entry_is_refused(kit, tmp_path):
    cache = Cache(tmp_path / "cache")
    inputs = inputs_for(kit, [])
    path = stored(cache, inputs)
    text = path.read_text()
    path.write_text(text[: len(text) // 2])
    with pytest.raises(CacheError, match="not valid JSON") as refusal:
        cache.get(inputs)
    assert str(path) in str(refusal.value)
    assert cache.get(inputs) is None


@pytest.mark.parametrize("text", ["{}", "[]", "null", '"value"'])
def test_entry_without_the_layout_is_refused(kit, tmp_path, text):
    cache = Cache(tmp_path / "cache")
    inputs = inputs_for(kit, [])
    path = stored(cache, inputs)
    path.write_text(text)
    with pytest.raises(CacheError, match="does not hold exactly inputs, value and digest") as refusal:
        cache.get(inputs)
    assert str(path) in str(refusal.value)
    assert cache.get(inputs) is None


def test_entry_of_the_old_layout_is_refused(kit, tmp_path):
    cache = Cache(tmp_path / "cache")
    inputs = inputs_for(kit, [])
    path = stored(cache, inputs)
    path.write_text(json.dumps({"inputs": inputs, "value": VALUE}))
    with pytest.raises(CacheError, match="does not hold exactly inputs, value and digest"):
        cache.get(inputs)


def test_stored_nan_is_refused(kit, tmp_path):
    cache = Cache(tmp_path / "cache")
    inputs = inputs_for(kit, [])
    path = stored(cache, inputs)
    path.write_text(path.read_text().replace('"supply":1.8', '"supply":NaN'))
    with pytest.raises(CacheError, match="not plain JSON"):
        cache.get(inputs)
    assert cache.get(inputs) is None


def test_digest_one_digit_off_is_refused(kit, tmp_path):
    cache = Cache(tmp_path / "cache")
    inputs = inputs_for(kit, [])
    path = stored(cache, inputs)
    assert cache.get(inputs) == VALUE

    document = json.loads(path.read_text())
    digest = document["digest"]
    document["digest"] = digest[:-1] + ("0" if digest[-1] != "0" else "1")
    path.write_text(json.dumps(document))
    with pytest.raises(CacheError, match="does not match its digest"):
        cache.get(inputs)


def test_value_that_is_not_json_fails(kit, tmp_path):
    cache = Cache(tmp_path / "cache")
    with pytest.raises(CacheError, match="not plain JSON"):
        cache.put(inputs_for(kit, []), {"supply": float("inf")})
    assert not cache.root.exists()


def test_in_place_edit_misses_within_one_process(kit):
    before = cache_key(inputs_for(kit, []))
    write(kit / "lib" / "models" / "fet.spice", ".model nfet nmos level=1 vto=0.455\n")
    assert cache_key(inputs_for(kit, [])) != before


# KIT

def test_sky130_sections_resolve_to_their_own_parameters():
    library = Path("/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice")
    typical = {path.name for path in model_files(library, "tt")}
    slow = {path.name for path in model_files(library, "ss")}
    assert "parameters_fet_tt.spice" in typical and "parameters_fet_tt.spice" not in slow
    assert "parameters_fet_ss.spice" in slow and "parameters_fet_ss.spice" not in typical
    assert "tt.spice" in typical and "models_fet.spice" in typical & slow
