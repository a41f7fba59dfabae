import threading

import pytest

from measure import standby

REFRESH_COLUMNS = ["time", "v(vdd_pin)", "i(vvdd)", "v(vddh_pin)", "i(vvddh)", "i(vvddt)", "i(vvddw)", "i(vvddp)",
                   "i(vvddc)", "i(vvddwr)", "v(pae)", "v(pre_n)"]
IDLE_COLUMNS = ["time", "v(vdd_pin)", "i(vvdd)", "v(vddh_pin)", "i(vvddh)", "i(vvddc)", "i(vvddp)", "i(vvddt)",
                "i(vvddw)"]


def steady_table(path, columns, stop_ns, levels):
    rows = [" ".join(columns)]
    for when in range(0, stop_ns + 1, 5):
        rows.append(" ".join(f"{when * 1e-9:e}" if column == "time" else f"{levels.get(column, 0.0):e}"
                             for column in columns))
    path.write_text("\n".join(rows) + "\n")


# 1 uA on the column's latch supply with PRE_N high, 0.1 uA from VDDH: over 40 ns, 16 x 48 fJ + 10 fJ
REFRESH_LEVELS = {"v(vdd_pin)": 1.2, "v(vddh_pin)": 2.5, "v(pre_n)": 1.2, "i(vvdd)": -1e-6, "i(vvddc)": -1e-6,
                  "i(vvddh)": -1e-7}
# 1 uA on the columns and 0.1 uA from VDDH: 1.2 + 0.25 uW
IDLE_LEVELS = {"v(vdd_pin)": 1.2, "v(vddh_pin)": 2.5, "i(vvdd)": -1e-6, "i(vvddc)": -1e-6, "i(vvddh)": -1e-7}


class FakeNgspice:
    def __init__(self, fail=None, garble=None):
        self.fail, self.garble = fail, garble
        self.decks = []
        self.together = threading.Barrier(2, timeout=10)

    def __call__(self, deck, workdir):
        self.decks.append(deck.name)
        # both simulations return at the same moment, as the side-by-side runs can
        self.together.wait()
        if deck.stem == self.fail:
            raise standby.SimulationError(f"ngspice exited with 1 on {deck.name}")
        if deck.stem == "refresh_energy":
            steady_table(workdir / "refresh_energy.txt", REFRESH_COLUMNS, 185, REFRESH_LEVELS)
            output = "refresh_read_errors = 0\n"
        else:
            steady_table(workdir / "idle_power.txt", IDLE_COLUMNS, 10100, IDLE_LEVELS)
            output = "idle_read_errors = 0\n"
        if deck.stem == self.garble:
            output = output.replace("= 0", "= 0.0.1")
        return output


@pytest.fixture
def corner(tmp_path, monkeypatch):
    osdi = tmp_path / "pdk" / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    osdi.mkdir(parents=True)
    for name in ("psp103", "psp103_nqs", "r3_cmc", "mosvar"):
        (osdi / f"{name}.osdi").write_text("")
    run = tmp_path / "run"
    run.mkdir()
    for name, value in {"SIGNOFF_DIR": run, "SIGNOFF_HEADER": "h.spice", "SIGNOFF_NETLIST": "n.spice",
                        "PDK_ROOT": tmp_path / "pdk"}.items():
        monkeypatch.setenv(name, str(value))
    return run


def printed(out):
    return dict(line.split(" = ") for line in out.splitlines())


def test_standby_of_known_currents(corner, capsys):
    fake = FakeNgspice()
    assert standby.main(["--slow-cycles", "1000"], runner=fake) == 0
    figures = printed(capsys.readouterr().out)
    assert sorted(fake.decks) == ["idle_power.sp", "refresh_energy.sp"]
    assert figures["refresh_energy_pj"] == "0.7780"
    assert figures["refresh_latch_pj"] == "0.7680"
    assert figures["refresh_vddh_pj"] == "0.0100"
    assert figures["idle_power_uw"] == "1.4500"
    assert float(figures["drift_pct"]) == pytest.approx(0, abs=1e-3)
    # 0.778 pJ every 480 ns and every 20 us
    assert float(figures["standby_default_uw"]) == pytest.approx(1.45 + 1.62083, abs=1e-4)
    assert float(figures["standby_slow_uw"]) == pytest.approx(1.45 + 0.0389, abs=1e-4)
    assert figures["slow_cycles"] == "1000"
    assert figures["refresh_read_errors"] == "0"


def test_each_deck_gets_the_corner_first(corner):
    standby.main(["--slow-cycles", "1000"], runner=FakeNgspice())
    lines = (corner / "refresh_energy.sp").read_text().splitlines()
    assert lines[0].startswith("refresh_energy")
    assert lines[1:3] == [".include h.spice", ".include n.spice"]
    assert (corner / ".spiceinit").is_file()


@pytest.mark.parametrize("deck", ["refresh_energy", "idle_power"])
def test_a_failed_simulation_fails(corner, deck):
    assert standby.main(["--slow-cycles", "1000"], runner=FakeNgspice(fail=deck)) == 1


@pytest.mark.parametrize("deck", ["refresh_energy", "idle_power"])
def test_a_garbled_figure_fails(corner, deck):
    assert standby.main(["--slow-cycles", "1000"], runner=FakeNgspice(garble=deck)) == 1


def test_a_missing_table_column_fails(corner, monkeypatch):
    monkeypatch.setattr("test_standby.IDLE_COLUMNS", IDLE_COLUMNS[:-1])
    assert standby.main(["--slow-cycles", "1000"], runner=FakeNgspice()) == 1


def test_slow_cycles_are_needed(corner):
    for argv in ([], ["--slow-cycles", "0"], ["--slow-cycles", "x"]):
        with pytest.raises(SystemExit):
            standby.main(argv, runner=FakeNgspice())


def test_post_reads_the_table(corner, capsys):
    steady_table(corner / "idle_power.txt", IDLE_COLUMNS, 10100, IDLE_LEVELS)
    assert standby.main(["--post", "idle_power"]) == 0
    assert printed(capsys.readouterr().out)["idle_power_uw"] == "1.4500"
    assert standby.main(["--post", "refresh_energy"]) == 1
