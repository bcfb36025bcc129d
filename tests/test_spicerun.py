from ladclk import spicerun


PAUSED_LOG = """Note: Dynamic gmin stepping completed
6 : condition met: stop  when v(ckfb) < 0.36
doAnalyses: Too many iterations without convergence
run simulation interrupted
7 : condition met: stop  when v(ckfb) > 1.44
doAnalyses: pause requested
simulation interrupted
"""


def test_a_pause_report_after_a_met_condition_is_expected():
    assert spicerun.ngspice_failures(PAUSED_LOG, paused=True) == []
    assert spicerun.ngspice_failures(PAUSED_LOG) == ["doAnalyses: Too many iterations without convergence",
                                                     "doAnalyses: pause requested"]


def test_a_failure_without_a_met_condition_still_fails():
    log = "Note: Dynamic gmin stepping completed\ndoAnalyses: Too many iterations without convergence\n"
    assert spicerun.ngspice_failures(log, paused=True) == ["doAnalyses: Too many iterations without convergence"]
    assert spicerun.ngspice_failures("Error: no such vector v(ckfb)\n", paused=True) == \
        ["Error: no such vector v(ckfb)"]
