"""Dark-row measures of the dark bench."""
import pytest

from deckrun import PFET_STAND_IN, pwl, run_with_control

REPLICAS = 32
C_FIR = 1.5e-12
ROW_US = 44.0
ELECTRONS = 50
CLOCKS = ("selrow", "azsw", "rst_n", "park", "phi_cs", "cb2", "sel_r", "rst_r", "sel_s", "rst_s", "iirrst_r", "iirrst_s")


def gate(name, node, post_vsg):
    """Gate at V_SG 1.0 V through auto-zero, then at post_vsg from 8.5 us on."""
    return pwl(name, node, [(0.0, 0.8), (8.5, 0.8), (8.6, 1.8 - post_vsg), (43.5, 1.8 - post_vsg)])


def outputs(charged_step):
    """Held outputs of a dark row, then of a row whose signal chain ends charged_step volts higher."""
    row_r = [(0.0, 0.5), (11.5, 0.5), (25.5, 0.57), (43.5, 0.57)]
    row_s = [(0.0, 0.5), (27.5, 0.5), (41.5, 0.584), (43.5, 0.584)]
    second_s = [(time + ROW_US, value + (charged_step if time > 27.5 else 0.0)) for time, value in row_s[1:]]
    return (pwl("VOUTR", "out_r", row_r + [(time + ROW_US, value) for time, value in row_r[1:]]),
            pwl("VOUTS", "out_s", row_s + second_s))


def run_bench(folder, c_fir=C_FIR, replicas=REPLICAS, line_load=0.0, charged_step=0.035):
    """Run the bench's measures on stand-in waveforms; return the exit code and printed figures."""
    lines = ["* dark measure check", *PFET_STAND_IN,
             ".subckt one D G S", "XM1 D G S transistor", ".ends one",
             ".subckt select D G S", "XM2 D G S transistor", ".ends select",
             ".subckt replicas G S"]
    lines += [f"XR{k} 0 G S one" for k in range(1, replicas + 1)]
    lines += [".ends replicas",
              ".subckt core A", "RG g4 A 1k", ".ends core",
              "VDD vdd 0 1.8", f".param nelec={ELECTRONS}", ".csparam nelec={nelec}",

              # pixel, replicas and deselected selects
              gate("VG1", "g1", 0.9), "XPIX 0 g1 vdd one",
              gate("VG2", "g2", 0.95), "XCOMP g2 vdd replicas",
              "VGD gd 0 1.2", "XDESEL 0 gd vdd select",

              # held outputs: OUT_R ramps at 5 kV/s in its window, OUT_S at 6 kV/s in its own, and the second row's
              # signal chain ends charged_step higher
              *outputs(charged_step),

              # FD falls by 8 mV between the window midpoints; COL and G4 sit still
              pwl("VFD", "fd_src", [(0.0, 0.95), (18.5, 0.95), (34.5, 0.942), (43.5, 0.942)]), "RFD fd_src fd 1meg",
              "VCOL col_src 0 0.55", "RCOL col_src col 1meg", f"CCOL col 0 {c_fir}",
              "VG4 g4_src 0 0.76", "XCORE g4_src core",

              # holds as the deck has them
              "VFDHOLD fd_hold 0 dc 0", "RFDHOLD fd_hold fd 1e30",
              "VG4HOLD g4_hold 0 dc 0", "RG4HOLD g4_hold xcore.g4 1e30",
              "VCOLHOLD col_hold 0 dc 0", "RCOLHOLD col_hold col 1e30"]
    lines += [f"V{clock} ck_{clock} 0 0\nR{clock} ck_{clock} 0 1k" for clock in CLOCKS]

    # auto-zero line that an nMOS on AZSW joins to COL
    if line_load:
        lines += [".model azline nmos level=1 vto=0.3 kp=100u", "MAZL col ck_azsw azl 0 azline w=10u l=1u",
                  f"CAZL azl 0 {line_load}"]
    code, figures = run_with_control(folder, "dark_check", lines, "benches/dark.sp")
    print(f"ngspice exit {code}, figures {figures}")
    return code, figures


def test_known_answer(folder):
    code, figures = run_bench(folder)
    assert code == 0
    assert figures["dark_cds_mv"] == pytest.approx(14.0, rel=1e-4)
    assert figures["i_pixel_az_na"] == pytest.approx(12500.0, rel=1e-3)
    assert figures["i_replica_az_na"] == pytest.approx(12500.0, rel=1e-3)
    assert figures["pixel_ratio"] == pytest.approx(0.64, rel=1e-3)
    assert figures["replica_ratio"] == pytest.approx(0.81, rel=1e-3)
    assert figures["ratio_difference"] == pytest.approx(-0.17, rel=1e-2)
    assert figures["fd_droop_mv_per_us"] == pytest.approx(0.5, rel=1e-3)
    assert figures["leak_col_na"] == pytest.approx(500.0, rel=1e-3)
    assert figures["c_fir_eff_pf"] == pytest.approx(1.5, rel=1e-3)
    assert figures["i_net_r_na"] == pytest.approx(5000 * C_FIR * 1e9, rel=1e-3)
    assert figures["i_net_s_na"] == pytest.approx(6000 * C_FIR * 1e9, rel=1e-3)

    # 35 mV for 50 e- is 700 uV/e-, so the 14 mV dark CDS is 20 e-
    assert figures["cg_uv_per_e"] == pytest.approx(700.0, rel=1e-3)
    assert figures["dark_cds_e"] == pytest.approx(20.0, rel=1e-3)


def test_electrons_follow_the_charged_row(folder):
    code, figures = run_bench(folder, charged_step=0.07)
    assert code == 0
    assert figures["cg_uv_per_e"] == pytest.approx(1400.0, rel=1e-3)
    assert figures["dark_cds_e"] == pytest.approx(10.0, rel=1e-3)


def test_missing_charge_fails(folder):
    code, figures = run_bench(folder, charged_step=0.0)
    assert code != 0
    assert "dark_cds_e" not in figures


def test_net_current_scales_with_the_measured_capacitance(folder):
    code, figures = run_bench(folder, c_fir=3e-12)
    assert code == 0
    assert figures["c_fir_eff_pf"] == pytest.approx(3.0, rel=1e-3)
    assert figures["i_net_r_na"] == pytest.approx(5000 * 3e-12 * 1e9, rel=1e-3)


def test_auto_zero_line_stays_out_of_the_chain_capacitance(folder):
    code, figures = run_bench(folder, line_load=1e-12)
    assert code == 0
    assert figures["c_fir_eff_pf"] == pytest.approx(1.5, rel=1e-3)


def test_capacitance_outside_the_chain_fails(folder):
    code, figures = run_bench(folder, c_fir=0.1e-12)
    assert code != 0
    assert "i_net_r_na" not in figures


def test_missing_replicas_fail(folder):
    code, figures = run_bench(folder, replicas=0)
    assert code != 0
    assert "ratio_difference" not in figures
