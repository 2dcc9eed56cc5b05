"""skacq.spice.run's one retry at a finer step on "Timestep too small", the step arithmetic it uses, and its
limit on ngspice processes at once (SKACQ_SPICE_JOBS)."""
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
    """With SKACQ_SPICE_JOBS = 1, four threads' runs go one at a time; with 2, two at once at most."""
    import threading
    import time
    for n in (1, 2):
        monkeypatch.setenv(spice.JOBS_ENV, str(n))
        now, most, lock = [0], [0], threading.Lock()

        def fake(deck, folder, name, timeout_s, tolerate=None):
            with lock:
                now[0] += 1
                most[0] = max(most[0], now[0])
            time.sleep(0.05)
            with lock:
                now[0] -= 1
            return spice.END_MARK
        monkeypatch.setattr(spice, "_run_now", fake)
        threads = [threading.Thread(target=spice.run, args=("t\n.end\n", tmp_path, f"r{k}")) for k in range(4)]
        for t in threads:
            t.start()
        for t in threads:
            t.join()
        assert most[0] == n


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
