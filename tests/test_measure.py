# ------------------------------------------------------------------------------
# test_measure.py    The measurements' shared helpers
# ------------------------------------------------------------------------------

from measure import ngspice_failed


def test_singular_matrix_warning_is_not_a_failure():
    assert not ngspice_failed(0, "Warning: singular matrix:  check node xdut.xintegrator1.offset_seg1\n")
    assert not ngspice_failed(0, "Warning: singular matrix:  check nodes xintegrator1.gain_off4 and vvdda#branch\n")
    assert not ngspice_failed(0, "OSDI(debug) n.x1.nr1: WARNING: V(i1,c) voltage is greater than specif"
                                 "Warning: singular matrix:  check node n.x1.nr1#i2\n")


def test_errors_stopped_runs_and_exit_codes_are_failures():
    assert ngspice_failed(0, "Error: singular matrix\n")
    assert ngspice_failed(0, "Error: The operating point could not be simulated successfully.\n")
    assert ngspice_failed(0, "  ERROR: no such vector\n")
    assert ngspice_failed(0, "doAnalyses: TRAN:  Timestep too small; time = 1e-6\n")
    assert ngspice_failed(0, "Transient solution failed: no convergence\n")
    assert ngspice_failed(0, "run aborted\n")
    assert ngspice_failed(1, "")
    assert ngspice_failed(139, "ota1_input_mv = 0.05\n")


def test_a_figure_named_error_is_not_a_failure():
    assert not ngspice_failed(0, "error_mv = 0.5\nNote: Dynamic gmin stepping completed\n")
