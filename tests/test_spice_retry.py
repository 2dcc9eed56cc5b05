"""skacq.spice.run's one retry at a finer step on "Timestep too small", the step arithmetic it uses, its
limit on ngspice processes at once (SKACQ_SPICE_JOBS), and the log lines it takes for errors
(_error_lines, with a deck's own tolerated lines). No test runs ngspice or waits on the clock: a fake
simulator hands each run its log at once."""
import re
from pathlib import Path

import pytest

from skacq import spice


@pytest.mark.parametrize("text, value", [("1.5p", 1.5e-12), ("2e-12", 2e-12), ("0.5P", 0.5e-12), ("20450p", 20.45e-9),
                                         ("4n", 4e-9), ("10meg", 1e7), ("3", 3.0), ("1ps", 1e-12)])
def test_spice_numbers_read_with_their_scale(text, value):
    assert spice.spice_number(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["", "p1", "1..5p", "{tstop}"])
def test_a_garbled_number_fails(text):
    with pytest.raises(ValueError):
        spice.spice_number(text)


def test_the_finer_step_is_two_thirds_of_each_transient_max_step_and_keeps_uic():
    deck = "t\n.tran 0.5p 4n 0 1.5p uic\n.control\ntran 0.25p 3e-9 0 2p\nmeas tran a avg v(x) from=1n to=2n\n.endc\n.end\n"
    out, steps = spice.finer_step(deck)
    assert [pytest.approx(s) for s in steps[0]] == [1.5e-12, 1e-12]
    assert [pytest.approx(s) for s in steps[1]] == [2e-12, 2e-12 * 2 / 3]
    assert ".tran 0.5p 4n 0 1e-12 uic" in out
    assert "\ntran 0.25p 3e-9 0 1.333e-12\n" in out
    assert "meas tran a avg v(x) from=1n to=2n" in out          # a measure is no transient


def test_a_transient_with_no_max_step_gets_two_thirds_of_its_print_step():
    out, steps = spice.finer_step("t\n.tran 1p 20450p uic\n")
    assert ".tran 1p 20450p 0 6.667e-13 uic" in out
    assert steps[0][0] == pytest.approx(1e-12)


@pytest.mark.parametrize("deck", ["t\n.op\n.end\n", "t\n.tran 1p\n", "t\n.tran 1p 2n 0 1p 5 6\n", "t\n.tran a b\n"])
def test_a_deck_with_no_readable_transient_fails(deck):
    with pytest.raises(ValueError):
        spice.finer_step(deck)


def test_run_retries_once_at_the_finer_step_and_says_so(tmp_path, monkeypatch, capsys):
    seen = []

    def fake(deck, folder, name, timeout_s):
        seen.append(deck)
        (tmp_path / f"{name}.log").write_text("log")
        if len(seen) == 1:
            raise spice.SpiceError(f"{name}: ngspice failed: ['Timestep too small; time = 4.3e-09']")
        return "done"
    monkeypatch.setattr(spice, "_run_once", fake)
    assert spice.run("t\n.tran 0.5p 5n 0 2p\n.end\n", tmp_path, "votes") == "done"
    assert len(seen) == 2 and "0 1.333e-12" in seen[1]
    assert "votes: timestep too small" in capsys.readouterr().err
    assert (tmp_path / "votes.coarse.log").exists()


def test_run_fails_on_a_second_stop_and_does_not_retry_other_errors(tmp_path, monkeypatch):
    calls = []

    def stops(deck, folder, name, timeout_s):
        calls.append(deck)
        (tmp_path / f"{name}.log").write_text("log")
        raise spice.SpiceError("run: Timestep too small")
    monkeypatch.setattr(spice, "_run_once", stops)
    with pytest.raises(spice.SpiceError):
        spice.run("t\n.tran 0.5p 5n 0 2p\n.end\n", tmp_path)
    assert len(calls) == 2

    def other(deck, folder, name, timeout_s):
        calls.append(deck)
        raise spice.SpiceError("run: Undefined parameter")
    calls.clear()
    monkeypatch.setattr(spice, "_run_once", other)
    with pytest.raises(spice.SpiceError):
        spice.run("t\n.tran 0.5p 5n 0 2p\n.end\n", tmp_path)
    assert len(calls) == 1


def test_spice_jobs_holds_the_runs_of_a_process_to_its_count(tmp_path, monkeypatch):
    """With SKACQ_SPICE_JOBS = 1, four threads' runs go one at a time; with 2, two at once at most.
    No clock: each fake run holds its slot until the test lets it go, so the test sees n runs inside
    at once, every slot taken (a fifth could not start), and the rest waiting outside; then it lets
    them all go and every run ends, never more than n inside."""
    import threading
    for n in (1, 2):
        monkeypatch.setenv(spice.JOBS_ENV, str(n))
        inside, most, done = [0], [0], []
        cond, gate = threading.Condition(), threading.Event()

        def fake(deck, folder, name, timeout_s, tolerate=None):
            with cond:
                inside[0] += 1
                most[0] = max(most[0], inside[0])
                cond.notify_all()
            gate.wait()
            with cond:
                inside[0] -= 1
                done.append(name)
            return spice.END_MARK
        monkeypatch.setattr(spice, "_run_now", fake)
        threads = [threading.Thread(target=spice.run, args=("t\n.end\n", tmp_path, f"r{k}")) for k in range(4)]
        for t in threads:
            t.start()
        with cond:
            assert cond.wait_for(lambda: inside[0] == n, timeout=60), "the runs never took their slots"
            assert not spice.slots().acquire(blocking=False)   # every slot held: no other run can start
            assert inside[0] == n and not done
        gate.set()
        for t in threads:
            t.join()
        assert most[0] == n and sorted(done) == [f"r{k}" for k in range(4)]


@pytest.mark.parametrize("bad", ["0", "x", "1.5", "-2"])
def test_a_garbled_spice_jobs_fails(tmp_path, monkeypatch, bad):
    monkeypatch.setenv(spice.JOBS_ENV, bad)
    with pytest.raises(spice.SpiceError):
        spice.run("t\n.end\n", tmp_path, "r")


def test_no_spice_jobs_means_no_limit(monkeypatch):
    monkeypatch.delenv(spice.JOBS_ENV, raising=False)
    assert spice.slots() is None


def test_the_retry_is_decided_on_the_whole_log_not_the_first_error_lines(tmp_path, monkeypatch, capsys):
    """Six "Error:" lines before "Timestep too small": the message keeps five error lines, and the
    run is still retried at the finer step, because the decision reads the whole log."""
    import subprocess
    early = "".join(f"Error: unknown parameter x{k} on line {k}, ignored\n" for k in range(6))
    logs = [early + "doAnalyses: TRAN:  Timestep too small; time = 4.3e-09, timestep = 1.25e-20: trouble\n"
                    "tran simulation(s) aborted\n", f"{spice.END_MARK}\n"]
    decks = []

    def fake_ngspice(cmd, cwd, env, capture_output, text, timeout):
        decks.append((tmp_path / "votes.sp").read_text())
        return subprocess.CompletedProcess(cmd, 0, stdout=logs[len(decks) - 1], stderr="")
    monkeypatch.setattr(spice, "_spiceinit", lambda folder: None)
    monkeypatch.setattr(spice.subprocess, "run", fake_ngspice)
    monkeypatch.delenv(spice.JOBS_ENV, raising=False)
    with pytest.raises(spice.SpiceError) as e:                 # the first run alone, as it reports itself
        spice._run_once("t\n.tran 0.5p 5n 0 2p\n.end\n", tmp_path, "votes", None)
    assert e.value.log.count("Error:") == 6 and spice.stopped_on_step(e.value)
    assert str(e.value).count("Error:") == 5 and "Timestep too small" in str(e.value)
    decks.clear()
    assert spice.run("t\n.tran 0.5p 5n 0 2p\n.end\n", tmp_path, "votes") == f"{spice.END_MARK}\n"
    assert len(decks) == 2 and "0 1.333e-12" in decks[1]
    assert "votes: timestep too small" in capsys.readouterr().err
    # the same six lines with no stop: no retry, and the error stands
    logs[0] = early + "tran simulation(s) aborted\n"
    decks.clear()
    with pytest.raises(spice.SpiceError) as e:
        spice.run("t\n.tran 0.5p 5n 0 2p\n.end\n", tmp_path, "votes")
    assert len(decks) == 1 and not spice.stopped_on_step(e.value)


def test_an_error_with_no_log_is_judged_on_its_message():
    assert spice.stopped_on_step(spice.SpiceError("run: ['Timestep too small; time = 4e-9']"))
    assert not spice.stopped_on_step(spice.SpiceError("run: ngspice did not finish"))
    assert not spice.stopped_on_step(spice.SpiceError("run: ['Error: x']", log="Error: x\n"))


# ------------------------------------------------------------------------------------------
# the log's error lines, and the lines a deck tolerates

LOG = ("Circuit: t\n"
       "Warning: vsrc v1 has no dc value\n"                    # not an error
       "bit_errors = 0\n"                                      # a figure, not an error
       "Error: unknown subckt: xbad\n"
       "doAnalyses: TRAN:  Timestep too small; time = 4.3e-09, timestep = 1.25e-20: trouble\n"
       "tran simulation(s) aborted\n"
       "Undefined parameter [rload]\n"
       "ERROR: no such command 'wrdta'\n"
       "Unable to open input file x.sp\n"
       "Too few parameters for subcircuit type \"ctle\" (instance: xc)\n"
       "Note: the terminal error: is also caught inside a line\n"   # "error:" anywhere in a line
       "echo done\n")


def test_error_lines_are_exactly_the_log_lines_that_hold_an_error_in_their_order():
    got = spice._error_lines(LOG, None)
    assert got == LOG.splitlines()[3:11]
    assert spice._error_lines("Circuit: t\nbit_errors = 3\nWarning: x\n" + spice.END_MARK + "\n", None) == []
    assert spice._error_lines("", None) == []


OP = re.compile(r"\s*(Error: The operating point could not be simulated successfully\.|op simulation\(s\) aborted)\s*")


def test_tolerated_lines_drop_out_only_when_the_pattern_matches_them_whole():
    log = ("Error: The operating point could not be simulated successfully.\n"
           "  op simulation(s) aborted  \n"
           "Error: The operating point could not be simulated successfully. And then a NaN\n"  # more than tolerated
           "Error: unknown model pmos_xyz\n")
    assert spice._error_lines(log, OP) == log.splitlines()[2:]
    assert spice._error_lines(log, None) == log.splitlines()


def _fake_ngspice(monkeypatch, tmp_path, logs, codes=None):
    """ngspice replaced by a fake that returns logs[k] (and exit code codes[k]) at its k-th call, at once;
    returns the list of the decks it was given."""
    import subprocess
    decks = []

    def fake(cmd, cwd, env, capture_output, text, timeout):
        decks.append(Path(cmd[-1]).read_text())
        k = len(decks) - 1
        return subprocess.CompletedProcess(cmd, (codes or [0] * len(logs))[k], stdout=logs[k], stderr="")
    monkeypatch.setattr(spice, "_spiceinit", lambda folder: None)
    monkeypatch.setattr(spice.subprocess, "run", fake)
    monkeypatch.delenv(spice.JOBS_ENV, raising=False)
    return decks


DECK = "t\n.tran 0.5p 5n 0 2p\n.end\n"
HANDLED = "Error: The operating point could not be simulated successfully.\nop simulation(s) aborted\n"


def test_a_run_whose_only_errors_are_tolerated_passes_and_the_same_log_untolerated_fails(tmp_path, monkeypatch):
    log = HANDLED + "op_ok = 0\n" + spice.END_MARK + "\n"
    _fake_ngspice(monkeypatch, tmp_path, [log, log])
    assert spice.run(DECK, tmp_path, "dac", tolerate=OP) == log
    with pytest.raises(spice.SpiceError, match="operating point could not"):
        spice.run(DECK, tmp_path, "dac")


@pytest.mark.parametrize("log, code, why", [
    (HANDLED + "Error: unknown model nmos_xyz\n" + spice.END_MARK + "\n", 0, "unknown model"),  # one error not tolerated
    (HANDLED, 0, "end not reached"),                                                      # no end mark
    (HANDLED + spice.END_MARK + "\n", 1, "exit 1"),                                       # a failing exit code
])
def test_tolerate_excuses_nothing_else(tmp_path, monkeypatch, log, code, why):
    _fake_ngspice(monkeypatch, tmp_path, [log], [code])
    with pytest.raises(spice.SpiceError, match=why) as e:
        spice.run(DECK, tmp_path, "dac", tolerate=OP)
    assert "could not be simulated" not in str(e.value)          # the message lists the real error only


def test_a_tolerated_timestep_line_decides_no_retry_and_a_real_stop_retries_with_the_same_tolerance(
        tmp_path, monkeypatch, capsys):
    handled_step = re.compile(r"Error: Transient op failed, timestep too small")
    first = "Error: Transient op failed, timestep too small\nError: unknown model nmos_xyz\n"
    decks = _fake_ngspice(monkeypatch, tmp_path, [first])
    with pytest.raises(spice.SpiceError, match="unknown model"):
        spice.run(DECK, tmp_path, "dac", tolerate=handled_step)
    assert len(decks) == 1                                        # the handled line asked for no retry
    stop = HANDLED + "doAnalyses: TRAN:  Timestep too small; time = 1e-9\n"
    decks = _fake_ngspice(monkeypatch, tmp_path, [stop, HANDLED + spice.END_MARK + "\n"])
    assert spice.run(DECK, tmp_path, "dac", tolerate=OP).endswith(spice.END_MARK + "\n")
    assert len(decks) == 2 and "0 1.333e-12" in decks[1]          # the retry, whose handled lines still pass
    assert "dac: timestep too small" in capsys.readouterr().err


def test_stopped_on_step_leaves_out_the_tolerated_lines():
    log = "Error: Transient op failed, timestep too small\nError: x\n"
    err = spice.SpiceError("dac: ['Error: x']", log=log)
    assert spice.stopped_on_step(err)
    assert not spice.stopped_on_step(err, re.compile(r"Error: Transient op failed, timestep too small"))


@pytest.mark.parametrize("bad", ["Error: x", b"x", 3])
def test_a_tolerate_that_is_no_compiled_pattern_fails_before_any_run(tmp_path, monkeypatch, bad):
    decks = _fake_ngspice(monkeypatch, tmp_path, [spice.END_MARK + "\n"])
    with pytest.raises(TypeError, match="compiled pattern"):
        spice.run(DECK, tmp_path, "dac", tolerate=bad)
    assert decks == []


def test_jobs_reads_the_count_and_refuses_a_garbled_one(monkeypatch):
    from skacq import spice
    monkeypatch.delenv("SKACQ_SPICE_JOBS", raising=False)
    assert spice.jobs() is None
    monkeypatch.setenv("SKACQ_SPICE_JOBS", " 5 ")
    assert spice.jobs() == 5
    for bad in ("0", "-2", "three", "2.5"):
        monkeypatch.setenv("SKACQ_SPICE_JOBS", bad)
        with pytest.raises(spice.SpiceError):
            spice.jobs()
