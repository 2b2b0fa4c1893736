# ------------------------------------------------------------------------------
# test_trim.py : trim codes of the benches and the integrator bench
# ------------------------------------------------------------------------------

import pytest

from vireo_sizer import post
from vireo_sizer.measure import MeasureError

from operating import PLATE, R1_FLAT, trim_record, write_trim


def test_nearest_code_and_the_table_code(tmp_path):
    write_trim(tmp_path, code=5, exact=5.4)
    # nom, nom, 27 C in the cut-down table: 13 - 4 - 3 + 2
    assert post.trim_codes(tmp_path) == {"trim_code": 5, "table_code": 8}


@pytest.mark.parametrize("exact, code", [(5.49, 6), (5.51, 5), (-0.6, 1), (15.7, 14)])
def test_a_code_that_is_not_the_nearest_fails(tmp_path, exact, code):
    write_trim(tmp_path, code=code, exact=exact)
    with pytest.raises(MeasureError, match="ran at code"):
        post.trim_codes(tmp_path)


@pytest.mark.parametrize("exact, code", [(-0.6, 0), (15.7, 15)])
def test_codes_past_the_range_clip(tmp_path, exact, code):
    write_trim(tmp_path, code=code, exact=exact)
    assert post.trim_codes(tmp_path)["trim_code"] == code


def test_a_forced_code_wins(tmp_path):
    write_trim(tmp_path, code=0, exact=7.2, forced=0)
    assert post.trim_codes(tmp_path)["trim_code"] == 0
    write_trim(tmp_path, code=7, exact=7.2, forced=15)
    with pytest.raises(MeasureError, match="not 15"):
        post.trim_codes(tmp_path)


@pytest.mark.parametrize("r1, plate, temp, code", [
    (0.49 * R1_FLAT["low"] + 0.51 * R1_FLAT["nom"], PLATE["nom"], 27.0, 8),    # nearer nom
    (0.51 * R1_FLAT["low"] + 0.49 * R1_FLAT["nom"], PLATE["nom"], 27.0, 12),   # nearer low
    (R1_FLAT["high"], 0.51 * PLATE["nom"] + 0.49 * PLATE["high"], 125.0, 6),
    (R1_FLAT["high"], 0.49 * PLATE["nom"] + 0.51 * PLATE["high"], 125.0, 3),
    (R1_FLAT["nom"], PLATE["nom"], -39.0, 6),
])
def test_the_corner_is_the_nearest_in_both_orders(tmp_path, r1, plate, temp, code):
    write_trim(tmp_path, r1=r1, plate=plate, temp=temp)
    assert post.trim_codes(tmp_path)["table_code"] == code


def test_missing_trim_file_fails(tmp_path):
    write_trim(tmp_path)
    (tmp_path / "trim.dat").unlink()
    with pytest.raises(MeasureError, match="cannot read"):
        post.trim_codes(tmp_path)


@pytest.mark.parametrize("how", ["cut", "text"])
def test_garbled_trim_file_fails(tmp_path, how):
    write_trim(tmp_path)
    path = tmp_path / "trim.dat"
    lines = path.read_text().splitlines()
    lines[1] = " ".join(lines[1].split()[:-1]) if how == "cut" else lines[1].replace("e", "x", 2)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        post.trim_codes(tmp_path)


def test_a_table_without_the_corner_fails(tmp_path):
    write_trim(tmp_path)
    record = trim_record()
    record["trim"]["table"] = [entry for entry in record["trim"]["table"] if entry["res"] != "nom"]
    with pytest.raises(MeasureError, match="no entry"):
        post.trim_codes(tmp_path, record)
