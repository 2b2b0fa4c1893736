# ------------------------------------------------------------------------------
# test_trim.py : trim codes of the benches and the integrator bench
# ------------------------------------------------------------------------------

import dataclasses
import tomllib
from pathlib import Path

import pytest

from vireo_sizer import post
from vireo_sizer.measure import MeasureError

from operating import PLATE, R1_FLAT, VCM, VDD, trim_record, write_point, write_trim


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


# ------------------------------------------------------------------------------
# trim bench
# ------------------------------------------------------------------------------

R1 = 13.2e3
PLATE_F = 17.0e-15
FULL, LSB, OFFSET = 53, 7, 45e-15


def bank_record():
    return {"parts": {"integrator1": {"c": {"full": FULL, "lsb": LSB, "offset_f": OFFSET}}},
            "trim": {"bits": 4}}


def write_gain(path, unity, frequency=None):
    """An ideal integrator's gain, falling through 1 at `unity`."""
    import numpy as np
    frequency = np.geomspace(1e6, 100e6, 101) if frequency is None else frequency
    gain = unity / frequency
    lines = ["frequency trim_gain"] + [f"{f:.10e} {g:.10e}" for f, g in zip(frequency, gain)]
    path.write_text("\n".join(lines) + "\n")


def write_trim_bench(folder, errors=None):
    """Replica values and one gain trace per code, each code off the table by errors[code] LSB."""
    import math
    (folder / "trim_replica.dat").write_text(
        "frequency trim_r1_ohm trim_plate trim_rest\n"
        f"1e6 {R1:.10e} {PLATE_F:.10e} 0\n")
    for code in range(16):
        error = (errors or {}).get(code, 0.0)
        seen = (FULL + code * LSB) * PLATE_F + OFFSET + error * LSB * PLATE_F
        write_gain(folder / f"trim_{code}.dat", 1.0 / (2 * math.pi * R1 * seen))


def test_codes_on_the_table_read_no_error(tmp_path):
    write_trim_bench(tmp_path)
    figures = post.trim(tmp_path, bank_record())
    assert figures["trim_error_lsb"] == pytest.approx(0.0, abs=1e-3)
    assert figures["trim_codes"] == 16
    # the offset of 45 fF is a GBW of 1 / (2 pi 13.2k 45f), about 268 MHz
    assert figures["gbw_seen_mhz"] == pytest.approx(267.9, rel=0.01)


@pytest.mark.parametrize("error", [0.49, -0.49, 0.51, -0.51])
def test_one_code_near_half_an_lsb(tmp_path, error):
    write_trim_bench(tmp_path, {9: error})
    figures = post.trim(tmp_path, bank_record())
    assert figures["trim_error_lsb"] == pytest.approx(abs(error), abs=2e-3)
    assert figures["trim_worst_code"] == 9


@pytest.mark.parametrize("first, second, worst", [(0.3, -0.4, 12), (-0.4, 0.3, 2)])
def test_worst_code_in_both_orders(tmp_path, first, second, worst):
    write_trim_bench(tmp_path, {2: first, 12: second})
    assert post.trim(tmp_path, bank_record())["trim_worst_code"] == worst


def test_each_code_reports_its_signed_error(tmp_path):
    write_trim_bench(tmp_path, {2: 0.3, 12: -0.4})
    figures = post.trim(tmp_path, bank_record())
    assert figures["trim_error_lsb_2"] == pytest.approx(0.3, abs=2e-3)
    assert figures["trim_error_lsb_12"] == pytest.approx(-0.4, abs=2e-3)
    assert figures["trim_error_lsb_5"] == pytest.approx(0.0, abs=2e-3)
    assert "trim_error_lsb_16" not in figures
    assert figures["trim_unity_mhz_12"] < figures["trim_unity_mhz_2"]


def test_gain_that_never_reaches_one_fails(tmp_path):
    write_trim_bench(tmp_path)
    write_gain(tmp_path / "trim_4.dat", 0.5e6)
    with pytest.raises(MeasureError, match="falling 0"):
        post.trim(tmp_path, bank_record())


def test_gain_that_crosses_twice_fails(tmp_path):
    import numpy as np
    write_trim_bench(tmp_path)
    frequency = np.geomspace(1e6, 100e6, 101)
    gain = 8e6 / frequency + 3e-16 * frequency ** 2
    path = tmp_path / "trim_4.dat"
    path.write_text("frequency trim_gain\n" + "\n".join(f"{f:.10e} {g:.10e}" for f, g in zip(frequency, gain)) + "\n")
    with pytest.raises(MeasureError, match="rising 1"):
        post.trim(tmp_path, bank_record())


@pytest.mark.parametrize("name", ["trim_replica.dat", "trim_7.dat"])
def test_missing_trim_bench_file_fails(tmp_path, name):
    write_trim_bench(tmp_path)
    (tmp_path / name).unlink()
    with pytest.raises(MeasureError, match="cannot read"):
        post.trim(tmp_path, bank_record())


def test_garbled_gain_trace_fails(tmp_path):
    write_trim_bench(tmp_path)
    path = tmp_path / "trim_7.dat"
    lines = path.read_text().splitlines()
    lines[30] = lines[30].split()[0]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="columns"):
        post.trim(tmp_path, bank_record())


def test_crossing_against_a_hand_value(tmp_path):
    # 1/f gain through 1 at 7.3 MHz, on a grid that does not hold 7.3 MHz
    write_gain(tmp_path / "gain.dat", 7.3e6)
    assert post.unity_crossing(tmp_path / "gain.dat") == pytest.approx(7.3e6, rel=1e-6)


# ------------------------------------------------------------------------------
# Bank levels
# ------------------------------------------------------------------------------

BANK = {f"sb{bit}{side}": bit for bit in range(4) for side in "pn"}


def bank_limit_mv():
    rows = tomllib.loads(Path("signoff/integrator.toml").read_text())["spec"]
    (row,) = [row for row in rows if row["name"] == "bank_levels"]
    return row["max"]


def write_bank_points(folder, levels=None, currents=None):
    """Every code's operating point with each bank node on vcm, but for levels[code]."""
    for code, name in enumerate(post.OPERATING_POINTS["trim"]):
        values = {"v(vdd)": VDD, "v(vss)": 0.0, "v(vcm_cell)": VCM}
        values.update((f"v(xdut.{net})", VCM) for net in BANK)
        values.update((f"v(xdut.{net})", VCM + error) for net, error in (levels or {}).get(code, {}).items())
        values[post.VCM_CURRENT] = (currents or {}).get(code, -1e-11)
        write_point(folder / name, values)


@pytest.fixture
def integrator(network_build):
    return post.load_cell("integrator")[0]


def test_bank_nodes_come_from_the_description(integrator):
    assert post.bank_nodes(integrator) == BANK


def test_bank_nodes_do_not_follow_the_ties(integrator):
    tie = integrator.device("tie3n")
    swapped = dataclasses.replace(tie, pins=tie.pins | {"d": tie.pins["g"], "g": tie.pins["d"]})
    cell = dataclasses.replace(integrator, devices=[swapped if device is tie else device
                                                    for device in integrator.devices])
    assert post.bank_nodes(cell) == BANK


def test_a_cell_without_a_bank_fails(integrator):
    cell = dataclasses.replace(integrator, devices=[device for device in integrator.devices
                                                    if device.kind != "cap_mim_m3_1"])
    with pytest.raises(MeasureError, match="names a trim bit"):
        post.bank_nodes(cell)


def test_healthy_bank_reads_no_error(tmp_path, integrator):
    write_bank_points(tmp_path)
    figures = post.bank(tmp_path, integrator)
    assert figures["bank_error_mv"] == pytest.approx(0.0, abs=1e-9)
    assert figures["vcm_current_ua"] == pytest.approx(-1e-5)


@pytest.mark.parametrize("offset, over", [(-1e-5, False), (1e-5, True)], ids=["inside", "past"])
@pytest.mark.parametrize("side", [1, -1], ids=["above", "below"])
def test_bank_error_near_the_row_limit(tmp_path, integrator, offset, over, side):
    error = bank_limit_mv() * 1e-3 + offset
    # code 6 has bits 1 and 2 on, so bit 3 is off
    write_bank_points(tmp_path, {6: {"sb3n": side * error}})
    figures = post.bank(tmp_path, integrator)
    assert figures["bank_error_mv"] == pytest.approx(error * 1e3, abs=1e-6)
    assert bool(figures["bank_error_mv"] > bank_limit_mv()) is over
    assert figures["bank_worst_code"] == 6


@pytest.mark.parametrize("first, second, worst", [
    (0.03, -0.05, 9), (-0.05, 0.03, 2), (0.05, -0.03, 2), (-0.03, 0.05, 9)])
def test_bank_error_takes_the_largest_in_both_orders_and_sides(tmp_path, integrator, first, second, worst):
    # bit 0 is off at code 2, bit 2 at code 9
    write_bank_points(tmp_path, {2: {"sb0p": first}, 9: {"sb2n": second}})
    figures = post.bank(tmp_path, integrator)
    assert figures["bank_error_mv"] == pytest.approx(50.0)
    assert figures["bank_worst_code"] == worst


def test_a_node_whose_bit_is_on_does_not_count(tmp_path, integrator):
    write_bank_points(tmp_path, {8: {"sb3p": 0.6}})
    assert post.bank(tmp_path, integrator)["bank_error_mv"] == pytest.approx(0.0, abs=1e-9)
    write_bank_points(tmp_path, {7: {"sb3p": 0.6}})
    assert post.bank(tmp_path, integrator)["bank_error_mv"] == pytest.approx(600.0)


@pytest.mark.parametrize("first, second, worst", [(2e-6, -5e-6, -5.0), (5e-6, -2e-6, 5.0)])
def test_vcm_current_takes_the_largest_in_both_orders(tmp_path, integrator, first, second, worst):
    write_bank_points(tmp_path, currents={3: first, 12: second})
    figures = post.bank(tmp_path, integrator)
    assert figures["vcm_current_ua"] == pytest.approx(worst)
    assert figures["vcm_current_code"] == (3 if abs(first) > abs(second) else 12)


@pytest.mark.parametrize("name", ["v(xdut.sb2p)", post.VCM_CURRENT, "v(vcm_cell)"])
def test_a_missing_node_fails(tmp_path, integrator, name):
    write_bank_points(tmp_path)
    path = tmp_path / "trim_op_11.dat"
    header, row = (line.split() for line in path.read_text().splitlines())
    index = header.index(name)
    path.write_text(" ".join(header[:index] + header[index + 1:]) + "\n" +
                    " ".join(row[:index] + row[index + 1:]) + "\n")
    with pytest.raises(MeasureError, match=r"trim_op_11.dat: missing"):
        post.bank(tmp_path, integrator)


def test_a_missing_point_fails(tmp_path, integrator):
    write_bank_points(tmp_path)
    (tmp_path / "trim_op_15.dat").unlink()
    with pytest.raises(MeasureError, match="cannot read"):
        post.bank(tmp_path, integrator)


@pytest.mark.parametrize("how", ["cut", "text", "two rows"])
def test_a_garbled_point_fails(tmp_path, integrator, how):
    write_bank_points(tmp_path)
    path = tmp_path / "trim_op_4.dat"
    header, row = path.read_text().splitlines()
    if how == "cut":
        row = " ".join(row.split()[:-1])
    elif how == "text":
        row = row.replace("e", "x", 3)
    else:
        row = row + "\n" + row
    path.write_text(header + "\n" + row + "\n")
    with pytest.raises(MeasureError, match="trim_op_4.dat"):
        post.bank(tmp_path, integrator)


def test_trim_post_prints_the_bank_figures(tmp_path, integrator, capsys, monkeypatch):
    _, opamp = post.load_cell("integrator")
    nodes = post.cell_nodes(integrator, post.BENCH_NETS["trim"], {"opamp": opamp})
    write_trim_bench(tmp_path)
    for code, name in enumerate(post.OPERATING_POINTS["trim"]):
        values = {"v(vdd)": VDD, "v(vss)": 0.0}
        values.update((node, VCM) for node in nodes.values() if node not in values)
        values[nodes["xdut", "vdd"]] = VDD
        values[nodes["xdut", "vss"]] = 0.0
        values["v(xdut.sb1n)"] = VCM + (0.4 if code == 5 else 0.0)
        values[post.VCM_CURRENT] = 12e-6 if code == 10 else 0.0
        write_point(tmp_path / name, values)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["trim"]) == 0
    output = capsys.readouterr().out
    assert "bank_error_mv = 400\n" in output and "bank_worst_code = 5\n" in output
    assert "vcm_current_ua = 12\n" in output and "vcm_current_code = 10\n" in output
