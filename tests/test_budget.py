# ----------------------------------------------------------------------------
# test_budget.py    known answers of the error budget's sums and margins
# ----------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parent.parent / "tools"))

import budget

CASES = Path(__file__).parent / "cases"


# Sums

def test_uncorrelated_sources_add_in_quadrature():
    assert budget.quadrature([3.0, 4.0]) == pytest.approx(5.0)
    assert budget.quadrature([0.14, 0.13, 0.07, 0.03]) == pytest.approx(0.2057, abs=1e-4)


def test_terms_of_one_shape_add_in_value():
    assert budget.linear([0.30, -0.12]) == pytest.approx(0.18)
    assert budget.linear([-0.12, 0.30]) == pytest.approx(0.18)


def test_remainder_after_parts():
    assert budget.remainder(5.0, [3.0]) == pytest.approx(4.0)
    assert budget.remainder(0.25, [0.15, 0.12]) == pytest.approx(math.sqrt(0.25**2 - 0.15**2 - 0.12**2))
    assert budget.remainder(2.0, [3.0]) == 0.0


@pytest.mark.parametrize("values", [[1.0, None], [], [float("nan")], [1.0, "0.2"], [True]])
def test_a_missing_source_fails(values):
    with pytest.raises(budget.BudgetError):
        budget.quadrature(values)
    with pytest.raises(budget.BudgetError):
        budget.linear(values)


# Margins

@pytest.mark.parametrize("order", [["tt", "ss_hot"], ["ss_hot", "tt"]])
def test_margin_at_the_worst_corner(order):
    figures = {"tt": 523.7, "ss_hot": 557.5}
    corner, value, left, share = budget.margin(900, {name: figures[name] for name in order})
    assert corner == "ss_hot"
    assert value == pytest.approx(557.5)
    assert left == pytest.approx(342.5)
    assert share == pytest.approx(342.5 / 9)


def test_a_figure_over_the_limit_leaves_a_negative_margin():
    assert budget.margin(1.0, {"tt": 0.5, "ff_cold": 1.2})[2] == pytest.approx(-0.2)


@pytest.mark.parametrize("figures", [{}, {"tt": None}, {"tt": 0.2, "ss_hot": None}])
def test_a_missing_corner_fails(figures):
    with pytest.raises(budget.BudgetError):
        budget.margin(0.35, figures)


def test_sigma_error():
    assert budget.sigma_error(51) == pytest.approx(0.1)
    with pytest.raises(budget.BudgetError):
        budget.sigma_error(1)


# Linearity of a quadratic term

def test_quadratic_inl_is_signed_and_linear_in_its_term():
    small = budget.quadratic_inl(1e-4, 60)
    assert small > 0
    assert budget.quadratic_inl(-1e-4, 60) == pytest.approx(-small, rel=0.02)
    assert budget.quadratic_inl(2e-4, 60) == pytest.approx(2 * small, rel=0.02)
    assert budget.quadratic_inl(1e-4, 80) > small
    assert budget.quadratic_inl(0.0, 60) == pytest.approx(0.0, abs=1e-9)


# Inputs

def test_block_figures_are_read():
    assert budget.block_value("opamp_offset", "offset.aout_mv = -1.25\noffset.input_mv = -0.41\n") == -1.25
    assert budget.block_value("discriminator_offset", "RESULT rise-vth/mV 0.734\n") == 0.734


@pytest.mark.parametrize("log", ["", "Error: measure trise failed\nRESULT rise-vth/mV 0.7\n",
                                 "RESULT rise-vth/mV 0.7\nRESULT rise-vth/mV 0.8\n", "RESULT rise-vth/mV nan\n"])
def test_a_bad_block_run_fails(log):
    with pytest.raises(budget.BudgetError):
        budget.block_value("discriminator_offset", log)


def test_only_the_seed_changes():
    deck = "* deck\n.param vsup = 3.3\n.option seed = 1\n.end\n"
    assert budget.seeded(deck, 17) == "* deck\n.param vsup = 3.3\n.option seed = 17\n.end\n"
    with pytest.raises(budget.BudgetError):
        budget.seeded(deck + ".option seed=2\n", 3)
    with pytest.raises(budget.BudgetError):
        budget.seeded("* deck\n.end\n", 3)


def test_mismatch_record_on_the_schematic_is_told_apart():
    assert budget.mismatch_record(CASES / "budget_mismatch_schematic.rst") == (0.2021, 200, False)


def test_mismatch_record_on_the_lean_netlist():
    assert budget.mismatch_record(CASES / "budget_mismatch_lean.rst") == (0.25, 200, True)


@pytest.mark.parametrize("name", ["budget_mismatch_garbled.rst", "no_such_record.rst"])
def test_a_bad_mismatch_record_fails(name):
    with pytest.raises(budget.BudgetError):
        budget.mismatch_record(CASES / name)


def test_missing_model_files_fail(tmp_path):
    with pytest.raises(budget.BudgetError):
        budget.model_parameters(tmp_path)


def test_a_missing_bench_run_fails(tmp_path):
    with pytest.raises(budget.BudgetError):
        budget.bench_figures(tmp_path, "noise", ["enc_e"])


# Noise lines

def split_of(groups):
    return {corner: dict(groups) for corner in budget.CORNERS}


def every_group(value):
    return {group: value for _, groups, _ in budget.NOISE_LINES for group in groups if group != "not grouped"}


def test_noise_groups_add_in_quadrature_into_lines():
    groups = every_group(1.0)
    groups["folding sink and its degeneration"] = 3.0
    groups["cascode, cascode load and fold clamp"] = 4.0
    lines = {name: values for name, _, values in budget.noise_lines(split_of(groups))}
    assert lines["folding sink, cascode and cascode load"]["ss_hot"] == pytest.approx(5.0)
    assert lines["input device"]["tt"] == pytest.approx(1.0)
    assert "devices in no group" not in lines


def test_a_missing_noise_group_fails():
    groups = every_group(1.0)
    del groups["conveyor"]
    with pytest.raises(budget.BudgetError):
        budget.noise_lines(split_of(groups))


def test_an_unknown_noise_group_fails():
    groups = every_group(1.0)
    groups["a new block"] = 2.0
    with pytest.raises(budget.BudgetError):
        budget.noise_lines(split_of(groups))
