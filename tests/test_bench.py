# ngspice log checks

from seldro.bench import log_errors

PAUSE = [
    "7 : condition met: stop  when v(vdcc) < 0.568715",
    "doAnalyses: Too many iterations without convergence",
    "",
    "run simulation interrupted",
    "run_end: 1.11885E-07",
]


def test_clean_log_has_no_errors():
    assert log_errors("Circuit: seldro\nrun_end: 1.3E-06\n") == []


def test_pause_after_a_met_stop_is_not_an_error():
    assert log_errors("\n".join(PAUSE)) == []


def test_convergence_failure_without_a_stop_fails():
    text = "doAnalyses: Too many iterations without convergence\nrun simulation(s) aborted\n"
    assert log_errors(text) == text.splitlines()


def test_only_the_line_after_the_stop_is_excused():
    lines = PAUSE + ["Error: no such vector v(vdcc)"]
    assert log_errors("\n".join(lines)) == ["Error: no such vector v(vdcc)"]


def test_stop_message_as_last_line_excuses_nothing():
    text = "doAnalyses: Too many iterations without convergence\n7 : condition met: stop  when time > 1n"
    assert log_errors(text) == ["doAnalyses: Too many iterations without convergence"]
