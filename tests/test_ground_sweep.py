import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("ground_sweep", ROOT / "scripts" / "ground_sweep.py")
ground_sweep = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(ground_sweep)


def run(out, name, **values):
    folder = out / "spec" / "sparam" / name
    folder.mkdir(parents=True)
    lines = [f"{figure} = {value}" for figure, value in values.items()]
    (folder / "post.log").write_text("output-stage base: least loop resistance\n" + "\n".join(lines) + "\n")


def three_points(out, k_values):
    for (bond, lead), k in zip((("0.2n", "0"), ("0.35n", "50p"), ("0.5n", "100p")), k_values):
        run(out, f"fast_cold_lbond_{bond}_lbyp_{lead}_lgnd_15p", k_min=k, delta_max=1 / k)


def point(corner, bond, lead):
    return corner, ground_sweep.measure.spice_number(bond), ground_sweep.measure.spice_number(lead)


POINTS = [point("fast_cold", "0.2n", "0"), point("fast_cold", "0.35n", "50p"), point("fast_cold", "0.5n", "100p")]


def test_least_and_greatest_are_found_at_their_own_points(tmp_path):
    three_points(tmp_path, [2.5, 1.26, 3.0])
    table = ground_sweep.runs(tmp_path, "15p")
    assert ground_sweep.worst(table, "k_min", True, POINTS) == (1.26, POINTS[1])
    assert ground_sweep.worst(table, "delta_max", False, POINTS) == (pytest.approx(1 / 1.26), POINTS[1])


@pytest.mark.parametrize("k_values, expected", [([1.8, 2.2, 3.0], 0), ([3.0, 2.2, 1.8], 2)])
def test_the_order_of_the_runs_does_not_matter(tmp_path, k_values, expected):
    three_points(tmp_path, k_values)
    table = ground_sweep.runs(tmp_path, "15p")
    assert ground_sweep.worst(table, "k_min", True, POINTS) == (1.8, POINTS[expected])
    assert ground_sweep.worst(table, "k_min", False, POINTS) == (3.0, POINTS[2 - expected])


def test_a_missing_run_fails(tmp_path):
    three_points(tmp_path, [2.5, 1.26, 3.0])
    table = ground_sweep.runs(tmp_path, "15p")
    with pytest.raises(ground_sweep.SweepError, match="no finite k_min"):
        ground_sweep.worst(table, "k_min", True, POINTS + [point("fast_cold", "0.5n", "0")])


def test_a_missing_figure_fails(tmp_path):
    three_points(tmp_path, [2.5, 1.26, 3.0])
    table = ground_sweep.runs(tmp_path, "15p")
    with pytest.raises(ground_sweep.SweepError, match="no finite rez_output_ohm"):
        ground_sweep.worst(table, "rez_output_ohm", True, POINTS)


def test_a_run_without_its_post_log_fails(tmp_path):
    three_points(tmp_path, [2.5, 1.26, 3.0])
    (tmp_path / "spec" / "sparam" / "fast_cold_lbond_0.2n_lbyp_0_lgnd_15p" / "post.log").unlink()
    with pytest.raises(ground_sweep.SweepError, match="post.log is missing"):
        ground_sweep.runs(tmp_path, "15p")


@pytest.mark.parametrize("name", ["fast_cold_0.2n_0", "fast_cold_lbond_0.2n_lbyp_0_lgnd_10p"])
def test_a_foreign_run_folder_fails(tmp_path, name):
    three_points(tmp_path, [2.5, 1.26, 3.0])
    run(tmp_path, name, k_min=9.0)
    with pytest.raises(ground_sweep.SweepError):
        ground_sweep.runs(tmp_path, "15p")


@pytest.mark.parametrize("text", ["nan", "garbled"])
def test_a_garbled_figure_fails(tmp_path, text):
    three_points(tmp_path, [2.5, 1.26, 3.0])
    run(tmp_path, "slow_hot_lbond_0.2n_lbyp_0_lgnd_15p", k_min=text)
    with pytest.raises(ground_sweep.SweepError):
        table = ground_sweep.runs(tmp_path, "15p")
        ground_sweep.worst(table, "k_min", True, POINTS + [point("slow_hot", "0.2n", "0")])


def test_an_empty_sweep_fails(tmp_path):
    with pytest.raises(ground_sweep.SweepError, match="is missing"):
        ground_sweep.runs(tmp_path, "15p")
    (tmp_path / "spec" / "sparam").mkdir(parents=True)
    with pytest.raises(ground_sweep.SweepError, match="no sparam runs"):
        ground_sweep.runs(tmp_path, "15p")


def test_the_rows_come_from_the_configuration_with_their_own_sense():
    chosen = {row["name"]: row for row in ground_sweep.rows(ROOT / "signoff" / "alpine_beacon.toml")}
    assert list(chosen) == list(ground_sweep.ROWS)
    assert (chosen["rollett_k"]["figure"], chosen["rollett_k"]["least"]) == ("k_min", True)
    assert (chosen["rollett_delta"]["figure"], chosen["rollett_delta"]["least"]) == ("delta_max", False)
    assert (chosen["s11"]["figure"], chosen["s11"]["least"]) == ("s11_db", False)
    assert len(chosen["base_re_follower"]["points"]) == 9
