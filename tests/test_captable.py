import numpy as np
import pytest

from reeve import captable, synthesis

TABLE = "design/reeve_captable.csv"


@pytest.fixture(scope="module")
def result():
    return synthesis.design()


@pytest.fixture(scope="module")
def table():
    return captable.load(TABLE)


def test_every_ratio_within_a_tenth_of_a_percent(table, result):
    a, b, c, d = table.state_space()
    r = result.realization
    for built, wanted in ((a, r.a), (b, r.b), (c, r.c), (np.array([d]), np.array([r.d]))):
        nonzero = wanted != 0
        assert np.all(built[~nonzero] == 0)
        assert np.all(np.abs(built[nonzero] / wanted[nonzero] - 1) <= 1e-3)


def test_at_most_one_fraction_each_and_kit_sizes(table):
    for cap in table.capacitors:
        if cap.fraction_w > 0:
            assert 1.0 <= cap.fraction_w <= 5.0 and 1.0 <= cap.fraction_l <= 5.0
            assert cap.fraction_w * cap.fraction_l < 25.0
        if cap.role == "integrating":
            assert cap.fraction_w == 0


def test_table_response(table, result):
    stop = np.linspace(150e3, 250e3, 2001)
    assert np.min(-20 * np.log10(np.abs(table.response(stop)))) >= 64.0
    for f in (20e3, 90e3):
        built = 20 * np.log10(abs(table.response(f)[0]))
        wanted = 20 * np.log10(abs(result.realization.response(f)[0]))
        assert abs(built - wanted) <= 0.05


def test_unit_follows_the_kit_formula():
    assert synthesis.UNIT_F == pytest.approx(2e-15 * 5.15 * 5.15)
    assert synthesis.mim_capacitance(2, 3) == pytest.approx(2e-15 * 2.15 * 3.15)


def test_realize_known_answers():
    unit = synthesis.UNIT_F
    assert captable.realize(3 * unit) == (3, 0.0, 0.0)
    units, w, l = captable.realize(2.5 * unit)
    assert units == 2 and 1.0 <= w < 5.0
    built = 2 * unit + synthesis.mim_capacitance(w, l)
    assert abs(built / (2.5 * unit) - 1) <= 5e-4
    # a remainder under the kit's smallest MIM cannot be placed within tolerance
    assert captable.realize(20 * unit + 1.0e-15) is None


def test_committed_table_is_current(tmp_path, result):
    path = tmp_path / "table.csv"
    captable.write(captable.build(result.realization, result.sizing), path)
    with open(TABLE) as committed, open(path) as fresh:
        assert committed.read() == fresh.read()


def test_load_rejects_missing_and_garbled(tmp_path):
    with pytest.raises(OSError):
        captable.load(tmp_path / "absent.csv")
    text = open(TABLE).read()
    cases = {
        "empty": "# nothing\n",
        "columns": text.replace("value_ff", "value"),
        "number": text.replace(",+1,22,", ",+1,2x,", 1),
        "short": text.replace("C1,integrating,x1,x1,+1,22,0.000,0.000,1166.990,1.000000",
                              "C1,integrating,x1,x1,+1,22"),
        "value": text.replace("1166.990", "1266.990"),
        "no C6": "\n".join(line for line in text.splitlines() if not line.startswith("C6,")),
    }
    for name, body in cases.items():
        path = tmp_path / f"{name.replace(' ', '_')}.csv"
        path.write_text(body)
        with pytest.raises(ValueError):
            captable.load(path)


def test_table_and_model_load_without_the_synthesis():
    import subprocess
    import sys
    code = ("import sys; import reeve.captable, reeve.model; "
            "sys.exit(1 if 'reeve.synthesis' in sys.modules else 0)")
    done = subprocess.run([sys.executable, "-c", code], env={"PYTHONPATH": "python"}, capture_output=True)
    assert done.returncode == 0, done.stderr.decode()
