# ============================================================================
# test_characteristics.py     datasheet table from a sign-off run
# ============================================================================

import pytest

from doc import characteristics

CASES = characteristics.ROOT / "tests" / "cases" / "characteristics"


def table(values=CASES / "values.csv"):
    rows = characteristics.load_rows(CASES / "segrid.toml")
    return characteristics.table_rows("segrid", rows, characteristics.load_values(values))


def test_rows_follow_the_includes_in_order():
    names = [row["name"] for row in characteristics.load_rows(CASES / "segrid.toml")]
    assert names == ["gain_error_x16", "noise_x16", "model_gain_x16", "range_in_phase1"]


def test_min_typ_max_and_worst_corner():
    gain, noise, model, edge = table()
    assert gain[1:7] == ["-1 to 1", "%", "-0.32", "-0.28", "0.4", "ff_cold"]
    assert noise[3:7] == ["110.5", "110.5", "121.2", "ss_hot"]
    assert edge[3:7] == ["0.443", "0.9", "0.9", "ff_cold"]
    assert model[7] == characteristics.MODEL_NETLIST
    assert gain[7] == characteristics.NETLISTS["segrid"]


@pytest.mark.parametrize("pairs, expected", [
    ([("a", -0.32), ("b", 0.40)], "b"),
    ([("b", 0.40), ("a", -0.32)], "b"),
    ([("a", -0.5), ("b", 0.40)], "a"),
])
def test_worst_of_a_two_sided_limit_in_either_order(pairs, expected):
    assert characteristics.worst({"min": -1, "max": 1}, pairs)[0] == expected


def test_worst_of_one_sided_limits_in_either_order():
    assert characteristics.worst({"max": 150}, [("a", 121.2), ("b", 110.5)])[0] == "a"
    assert characteristics.worst({"max": 150}, [("b", 110.5), ("a", 121.2)])[0] == "a"
    assert characteristics.worst({"min": 0}, [("a", 0.9), ("b", 0.443)])[0] == "b"
    assert characteristics.worst({"min": 0}, [("b", 0.443), ("a", 0.9)])[0] == "b"


def test_a_row_without_a_value_fails(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text("".join(line for line in (CASES / "values.csv").read_text().splitlines(True)
                              if not line.startswith("noise_x16")))
    with pytest.raises(characteristics.CharacteristicsError, match="noise_x16"):
        table(values)


def test_a_garbled_value_fails(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text((CASES / "values.csv").read_text().replace("121.2", "12l.2"))
    with pytest.raises(characteristics.CharacteristicsError):
        table(values)


def test_a_row_without_a_label_fails():
    rows = [{"name": "unheard_of", "figure": "x.y", "max": 1}]
    with pytest.raises(characteristics.CharacteristicsError, match="label"):
        characteristics.table_rows("segrid", rows, {"unheard_of": [("tt", 0.5)]})


def test_a_missing_values_file_fails(tmp_path):
    with pytest.raises(characteristics.CharacteristicsError):
        characteristics.load_values(tmp_path / "none.csv")
