"""Column power measures of the power bench."""
import pytest

from deckrun import refused, run_with_measures

VDD = 1.8
VREF = 0.5
COLUMNS = 128

# column, row-supply, shared-comp and other-column currents in the first and the second row
COLUMN_A = (4e-6, 6e-6)
ROW_A = (1e-6, 2e-6)
COMP_A = (30e-6, 50e-6)
COLUMNS_A = (0.5e-6, 0.7e-6)
VREF_A = 1e-6


def load(name, node, currents):
    """A current source drawing one current in the first row and another in the second."""
    first, second = currents
    return f"{name} {node} 0 PWL(0 {first} 43.99u {first} 44.01u {second} 88u {second})"


def run_bench(folder, vref_sources=True, with_row_supply=True, with_vref=True, with_comp_supply=True, extra=()):
    """Run the bench's measures on stand-in loads; return exit code, figures and failed measures.

    vref_sources sets whether VREF gives its current to the column or takes it from it.
    """
    lines = ["VDD vdd 0 {vdd}",
             load("ICOLUMN", "vdd", COLUMN_A),
             "VCOLSSUP vdd vdd_cols 0", load("ICOLUMNS", "vdd_cols", COLUMNS_A)]
    if with_row_supply:
        lines += ["VROWSUP vdd vdd_row 0", load("IROW", "vdd_row", ROW_A)]
    else:
        lines.append(load("IROW", "vdd", ROW_A))
    if with_comp_supply:
        lines += ["VCOMPSUP vdd vdd_comp 0", load("ICOMP", "vdd_comp", COMP_A)]
    else:
        lines.append(load("ICOMP", "vdd", COMP_A))
    if with_vref:
        lines += [f"VVREF ck_vref 0 {VREF}",
                  f"IVREF ck_vref 0 {VREF_A}" if vref_sources else f"IVREF vdd ck_vref {VREF_A}"]
    code, figures, failed = run_with_measures(folder, "power_check", lines, "benches/power.sp", extra=extra)
    print(f"ngspice exit {code}, figures {figures}, failed {failed}")
    return code, figures, failed


def expected(vref_sources=True, columns=COLUMNS):
    """Known figures in the second row, in W and uW."""
    row, comp, others = VDD * ROW_A[1], VDD * COMP_A[1], VDD * COLUMNS_A[1]
    total = VDD * (COLUMN_A[1] + ROW_A[1] + COMP_A[1] + COLUMNS_A[1]) + (0 if vref_sources else VDD * VREF_A)
    vref = VREF * VREF_A if vref_sources else -VREF * VREF_A
    column_uw = (total - row - comp - others + abs(vref)) * 1e6
    shared_uw = (row + comp) * 1e6
    return {"p_all": total, "p_row": row, "p_comp": comp, "p_cols": others, "p_vref": vref, "column_uw": column_uw,
            "comp_uw": comp * 1e6, "shared_uw": shared_uw, "shared_per_column_uw": shared_uw / columns,
            "power_uw": column_uw + shared_uw / columns}


@pytest.mark.parametrize("vref_sources", [True, False])
def test_known_answer_with_vref_current_either_way(folder, vref_sources):
    code, figures, failed = run_bench(folder, vref_sources=vref_sources)
    assert code == 0 and not failed
    for name, value in expected(vref_sources).items():
        assert figures[name] == pytest.approx(value, rel=1e-4, abs=0), name


def test_vref_taking_current_still_adds_its_power(folder):
    code, figures, failed = run_bench(folder, vref_sources=False)
    assert code == 0
    assert figures["p_vref"] == pytest.approx(-VREF * VREF_A, rel=1e-4, abs=0)
    own = figures["p_all"] - figures["p_row"] - figures["p_comp"] - figures["p_cols"]
    assert figures["column_uw"] - own * 1e6 == pytest.approx(0.5, rel=1e-4)


def test_column_counts_none_of_the_other_columns(folder):
    code, figures, failed = run_bench(folder)
    assert code == 0 and not failed
    assert figures["column_uw"] == pytest.approx((VDD * COLUMN_A[1] + VREF * VREF_A) * 1e6, rel=1e-4)


def test_shared_blocks_are_split_over_the_columns_once(folder):
    code, figures, failed = run_bench(folder, extra=[".param columns=64"])
    assert code == 0 and not failed
    assert figures["shared_per_column_uw"] == pytest.approx(VDD * (ROW_A[1] + COMP_A[1]) * 1e6 / 64, rel=1e-4)
    assert figures["power_uw"] == pytest.approx(expected(columns=64)["power_uw"], rel=1e-4)


@pytest.mark.parametrize("missing", ["row supply", "comp supply", "vref"])
def test_missing_source_fails(folder, missing):
    code, figures, failed = run_bench(folder, with_row_supply=missing != "row supply", with_vref=missing != "vref",
                                      with_comp_supply=missing != "comp supply")
    for name in ("column_uw", "power_uw"):
        assert refused(code, figures, failed, name), name
