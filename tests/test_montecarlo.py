from pathlib import Path

import pytest

from douse import montecarlo
from douse.montecarlo import MonteCarloError

ROOT = Path(__file__).resolve().parents[1]

LOG = """cmp_offset tt temp=-40 mismatch: offset_mv=-1.5..2.5(sigma 2.08), t_decide_ns=12.1..12.9(sigma 0.4)
row cmp_offset_sigma, met: 2.08 mV (at most 15) at tt temp=-40, sigma of 3 samples
cmp_offset tt temp=125 mismatch: offset_mv=-3..1(sigma 2), t_decide_ns=9.5..10.5(sigma 0.5)
Not a sign-off. Extracted netlists; runs in build/montecarlo/runs/spec
"""
RUNS = {
    "tt_temp_-40": [(-1.5, 12.1), (0.5, 12.9), (2.5, 12.5)],
    "tt_temp_125": [(-3.0, 9.5), (1.0, 10.0), (0.5, 10.5)],
}


# benches of the mismatch rows

def test_project_configuration_gives_the_offset_bench():
    assert montecarlo.benches(ROOT / "signoff" / "dsm2.toml") == ["cmp_offset"]


def write(path, text):
    path.write_text(text)
    return path


def test_rows_are_read_through_a_list_of_includes(tmp_path):
    limits = write(tmp_path / "limits.toml", '[[spec]]\nname = "a"\nfigure = "one.x"\nsamples = 4\n'
                                             '[[spec]]\nname = "b"\nfigure = "two.y"\nmax = 1\n')
    config = write(tmp_path / "top.toml", f'include = ["{limits}"]\n[[bench]]\nname = "one"\n[[bench]]\nname = "two"\n'
                                          '[[spec]]\nname = "c"\nfigure = "two.z"\nsamples = 4\n')
    assert montecarlo.benches(config) == ["two", "one"]


def test_configuration_without_a_sampled_row_is_refused(tmp_path):
    config = write(tmp_path / "top.toml", '[[bench]]\nname = "one"\n[[spec]]\nname = "a"\nfigure = "one.x"\nmax = 1\n')
    with pytest.raises(MonteCarloError, match="no \\[\\[spec\\]\\] row has samples"):
        montecarlo.benches(config)


def test_sampled_row_on_an_undefined_bench_is_refused(tmp_path):
    config = write(tmp_path / "top.toml", '[[spec]]\nname = "a"\nfigure = "absent.x"\nsamples = 4\n')
    with pytest.raises(MonteCarloError, match="absent, which no"):
        montecarlo.benches(config)


@pytest.mark.parametrize("figure, message", [("$top.area_um2", "which no"), ("one", "no figure BENCH.NAME"),
                                             ("one.x.y", "no figure BENCH.NAME")])
def test_sampled_row_on_no_bench_figure_is_refused(tmp_path, figure, message):
    config = write(tmp_path / "top.toml", f'[[bench]]\nname = "one"\n[[spec]]\nname = "a"\nfigure = "{figure}"\nsamples = 4\n')
    with pytest.raises(MonteCarloError, match=message):
        montecarlo.benches(config)


@pytest.mark.parametrize("text, message", [("include = \"absent.toml\"\n", "no configuration"),
                                           ("[[spec]\n", "top.toml")])
def test_missing_or_garbled_configuration_is_refused(tmp_path, text, message):
    with pytest.raises(MonteCarloError, match=message):
        montecarlo.benches(write(tmp_path / "top.toml", text))


# summary

@pytest.fixture
def runs(tmp_path):
    for prefix, samples in RUNS.items():
        for number, (offset, decide) in enumerate(samples, 1):
            folder = tmp_path / "spec" / "cmp_offset" / f"{prefix}_sample_{number}"
            folder.mkdir(parents=True)
            write(folder / "run.log", f"offset_mv           =  {offset:e}\n"
                                      f"fall_ns             =  8.4e-09 targ=  6.4e-05 trig=  6.4e-05\n"
                                      f"t_decide_ns         =  {decide:e}\n")
    return tmp_path


def test_summary_takes_sigma_as_printed_and_the_mean_of_the_runs(runs):
    text = montecarlo.summary(LOG, runs, 3)
    assert "cmp_offset at tt temp=-40, 3 samples" in text
    assert "| offset_mv | 0.5 | 2.08 | -1.5 | 2.5 |" in text
    assert "| t_decide_ns | 12.5 | 0.4 | 12.1 | 12.9 |" in text
    assert "| offset_mv | -0.5 | 2 | -3 | 1 |" in text
    assert "| t_decide_ns | 10 | 0.5 | 9.5 | 10.5 |" in text


def test_summary_of_fewer_runs_than_samples_is_refused(runs):
    with pytest.raises(MonteCarloError, match="3 sample runs, not 4"):
        montecarlo.summary(LOG, runs, 4)


def test_summary_with_a_figure_missing_from_a_run_is_refused(runs):
    write(runs / "spec" / "cmp_offset" / "tt_temp_125_sample_2" / "run.log", "offset_mv = 1.0\nt_decide_ns = failed\n")
    with pytest.raises(MonteCarloError, match="t_decide_ns is missing"):
        montecarlo.summary(LOG, runs, 3)


def test_summary_with_a_run_log_missing_is_refused(runs):
    (runs / "spec" / "cmp_offset" / "tt_temp_-40_sample_3" / "run.log").unlink()
    with pytest.raises(MonteCarloError, match="no run log"):
        montecarlo.summary(LOG, runs, 3)


@pytest.mark.parametrize("log, message", [
    ("Not a sign-off.\n", "no mismatch line"),
    ("cmp_offset tt temp=-40 mismatch: offset_mv=-1.5..2.5(sigma 2.08), t_decide_ns=12.1\n", "unread figure"),
    ("cmp_offset tt temp=-40 mismatch: offset_mv=-1.5..2.5(sigma nan)\n", "nan"),
])
def test_garbled_or_missing_output_is_refused(runs, log, message):
    with pytest.raises(MonteCarloError, match=message):
        montecarlo.summary(log, runs, 3)


def test_missing_runs_folder_is_refused(tmp_path):
    with pytest.raises(MonteCarloError, match="no runs"):
        montecarlo.summary(LOG, tmp_path / "absent", 3)


def test_command_fails_without_the_printed_output(tmp_path, capsys):
    assert montecarlo.main(["summary", str(tmp_path / "sim.log"), str(tmp_path), "--samples", "3"]) == 1
    assert "no signoff sim output" in capsys.readouterr().err
