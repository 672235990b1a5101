"""Calibration logic bench: it passes the design and catches planted slips."""

import pathlib
import re
import subprocess

ROOT = pathlib.Path(__file__).resolve().parents[1]
CORE = ROOT / "rtl" / "cal_fsm.sv"


def run_target(target, build, core):
    print(f"running {target} in {build}", flush=True)
    return subprocess.run(
        ["make", "-s", "-C", str(ROOT), target, f"BUILD={build}", f"LOGIC_CORE={core}"],
        capture_output=True, text=True, timeout=600,
    )


def last_figure(output, name):
    lines = output.strip().splitlines()
    match = re.fullmatch(rf"{name} = (\d+)", lines[-1])
    assert match, f"last line is not the figure: {lines[-1]!r}"
    return int(match.group(1))


def run_bench(build, core=CORE):
    return run_target("logic-bench", build, core)


def failures(output):
    return last_figure(output, "failures")


def failed_cases(output):
    return {line.split()[1].rstrip(":") for line in output.splitlines() if line.startswith("FAIL ")}


def mutant(tmp_path, old, new):
    text = CORE.read_text()
    assert old in text
    path = tmp_path / "cal_fsm.sv"
    path.write_text(text.replace(old, new))
    return path


def test_design_passes(tmp_path):
    result = run_bench(tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    assert failures(result.stdout) == 0
    passed = [line for line in result.stdout.splitlines() if line.startswith("PASS ")]
    misses = [line for line in result.stdout.splitlines() if line.startswith("MISS ")]
    assert len(passed) == 20
    assert [line.split()[1] for line in misses] == ["centring_slow"]
    assert "listed_misses = 1" in result.stdout
    assert not failed_cases(result.stdout)


def test_inverted_threshold_decision_fails(tmp_path):
    core = mutant(tmp_path, "<= one_sync[1];", "<= !one_sync[1];")
    result = run_bench(tmp_path / "build", core)
    assert result.returncode == 0, result.stdout + result.stderr
    assert failures(result.stdout) > 0
    assert {"centring_a", "slow_a", "end_codes_a"} <= failed_cases(result.stdout)
    assert "reset_values" not in failed_cases(result.stdout)


def test_inverted_width_decision_fails(tmp_path):
    core = mutant(tmp_path, "WIDTH_DECIDE && done_sync[1]", "WIDTH_DECIDE && !done_sync[1]")
    result = run_bench(tmp_path / "build", core)
    assert result.returncode == 0, result.stdout + result.stderr
    assert {"width_slow", "width_fast", "width_top", "width_bottom"} <= failed_cases(result.stdout)


def test_missing_source_fails(tmp_path):
    result = run_bench(tmp_path, tmp_path / "missing.sv")
    assert result.returncode != 0
    assert "failures = " not in result.stdout


def test_garbled_output_is_refused():
    for text in ["", "PASS hold: TRIM_ONE 16\n", "failures = \n", "failures = 0\nextra\n"]:
        try:
            failures(text)
        except (AssertionError, IndexError):
            continue
        raise AssertionError(f"accepted {text!r}")


def test_decision_before_the_sample_arrives_fails(tmp_path):
    # decide one cycle early, on the synchroniser's copy of the previous trial's sample
    core = mutant(tmp_path, "localparam logic [2:0] WIDTH_DECIDE = 3'd5;", "localparam logic [2:0] WIDTH_DECIDE = 3'd4;")
    result = run_bench(tmp_path / "build", core)
    assert result.returncode == 0, result.stdout + result.stderr
    assert {"width_slow", "width_fast"} & failed_cases(result.stdout)


def run_reset_test(build, core=CORE):
    return run_target("logic-reset", build, core)


def unknown_outputs(output):
    return last_figure(output, "unknown_outputs")


def test_reset_test_passes_the_design(tmp_path):
    result = run_reset_test(tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    assert unknown_outputs(result.stdout) == 0


def test_reset_test_finds_a_register_left_out_of_reset(tmp_path):
    # CAL_ONE keeps no reset value, so it stays unknown until the search sets it
    core = mutant(tmp_path, "            CAL_ONE         <= 1'b0;\n            CAL_DONE", "            CAL_DONE")
    result = run_reset_test(tmp_path / "build", core)
    assert result.returncode == 0, result.stdout + result.stderr
    assert unknown_outputs(result.stdout) >= 1
    assert "unknown: CAL_ONE" in result.stdout


def test_reset_test_refuses_garbled_output():
    for text in ["", "unknown_outputs = \n", "unknown_outputs = x\n", "unknown_outputs = 0\nextra\n"]:
        try:
            unknown_outputs(text)
        except (AssertionError, IndexError):
            continue
        raise AssertionError(f"accepted {text!r}")
