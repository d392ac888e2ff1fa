import json

import pytest

from t12 import stretch

LIMITS = """
[[corner]]
name = "tt"

[[corner]]
name = "ss"

[[spec]]
name = "inv_high_T2p5"
min = 70
stretch = true

[[spec]]
name = "inv_low_T2p5"
max = 30
stretch = true

[[spec]]
name = "inv_saving_T12p5"
min = 60
stretch = true
corners = ["tt"]

[[spec]]
name = "inv_function_T12p5"
max = 0

[[spec]]
name = "nand_saving_T12p5"
min = 60
stretch = true
corners = ["tt"]
"""

HIGH_TT_WORSE = "stretch row inv_high_T2p5, missed: 17.1643 % of vdd (at least 70) at tt; 2 values from 17.164 to 18.035, 2 outside"
HIGH_SS_WORSE = "stretch row inv_high_T2p5, missed: 17.1643 % of vdd (at least 70) at ss; 2 values from 17.164 to 18.035, 2 outside"
LOW_SS_WORSE = "stretch row inv_low_T2p5, missed: 90.1267 % of vdd (at most 30) at ss; 2 values from 21.269 to 90.127, 1 outside"
LOW_TT_WORSE = "stretch row inv_low_T2p5, missed: 90.1267 % of vdd (at most 30) at tt; 2 values from 21.269 to 90.127, 1 outside"
NO_BENCH = "stretch row nand_saving_T12p5, not measured: there is no [[bench]] named adiabatic_nand yet"
NO_VALUE = ("stretch row inv_saving_T12p5, not measured: 1 of 1 runs gave no value: at tt, no line "
            "'saving_pct_t12p5 = number' was printed")


def run(tmp_path, notes, pending, figures=None, report=None):
    (tmp_path / "limits.toml").write_text(LIMITS)
    (tmp_path / "pending").write_text("# rows\n" + "\n".join(pending) + "\n")
    if report is None:
        report = {"checks": {"spec": {"notes": ["the project's own commands"] + notes,
                                      "figures": {f"spec.{name}": {"value": value}
                                                  for name, value in (figures or {}).items()}}}}
    path = tmp_path / "report.json"
    if report is not False:
        path.write_text(report if isinstance(report, str) else json.dumps(report))
    return stretch.check(path, tmp_path / "pending", tmp_path / "limits.toml", name="lib")


def test_all_rows_present(tmp_path):
    problems, summary = run(tmp_path, [HIGH_TT_WORSE, NO_BENCH, NO_VALUE],
                            ["stretch:inv_high_T2p5   17.16 % of vdd at tt and 18.03 at ss; signoff run at abc",
                             "stretch:inv_saving_T12p5   not measured: the bench prints none",
                             "lib:spec:nand_*   no bench yet"])
    assert problems == []
    assert summary.startswith("stretch rows: 1 missed, 0 met and 2 not measured")


def test_missed_without_row(tmp_path):
    # 69.99 against at least 70: signoff calls it missed, so the row must stand
    note = "stretch row inv_high_T2p5, missed: 69.99 % of vdd (at least 70) at tt; 2 values from 69.99 to 75, 1 outside"
    problems, _ = run(tmp_path, [note], [])
    assert problems == ["stretch:inv_high_T2p5 is missing: the run missed it (69.99 % of vdd (at least 70) at tt)"]


def test_met_with_row_is_stale(tmp_path):
    # 70.01 against at least 70: met, and the row must go where the report gives only the figure
    problems, _ = run(tmp_path, [], ["stretch:inv_high_T2p5   69.99 % of vdd at tt and 75 at ss"],
                      figures={"inv_high_T2p5": 70.01})
    assert problems == ["stretch:inv_high_T2p5 is stale: the run met inv_high_T2p5 (70.01)"]


HIGH_MET = "stretch row inv_high_T2p5, met: 80.5753 % of vdd (at least 70) at ss; 2 values from 80.575 to 82.549"
SAVING_MET = "stretch row inv_saving_T12p5, met: 70 % (at least 60) at tt"


def test_met_note_needs_no_row(tmp_path):
    problems, summary = run(tmp_path, [HIGH_MET, SAVING_MET, LOW_SS_WORSE],
                            ["stretch:inv_low_T2p5   21.27 % of vdd at tt and 90.13 at ss"])
    assert problems == []
    assert summary.startswith("stretch rows: 1 missed, 2 met and 0 not measured")


def test_met_note_with_row_is_stale(tmp_path):
    problems, _ = run(tmp_path, [HIGH_MET], ["stretch:inv_high_T2p5   80.58 % of vdd at ss"])
    assert problems == ["stretch:inv_high_T2p5 is stale: the run met it (80.5753 % of vdd (at least 70) at ss)"]


def test_garbled_met_note(tmp_path):
    with pytest.raises(stretch.StretchError, match="unparsed stretch note"):
        run(tmp_path, [HIGH_MET.replace(", met:", ", met")], [])


def test_row_neither_noted_nor_measured(tmp_path):
    problems, _ = run(tmp_path, [], ["stretch:inv_high_T2p5   69.99 % of vdd at tt and 75 at ss"])
    assert problems == ["stretch:inv_high_T2p5: the report neither notes inv_high_T2p5 nor gives its figure"]


@pytest.mark.parametrize("note, reason", [
    (HIGH_TT_WORSE, "17.16 % of vdd at tt and 18.03 at ss"),
    (HIGH_SS_WORSE, "18.03 % of vdd at tt and 17.16 at ss"),
    (LOW_SS_WORSE, "21.27 % of vdd at tt and 90.13 at ss"),
    (LOW_TT_WORSE, "90.13 % of vdd at tt and 21.27 at ss"),
], ids=["min-tt-worse", "min-ss-worse", "max-ss-worse", "max-tt-worse"])
def test_corners_in_both_orders(tmp_path, note, reason):
    row = note.split()[2].rstrip(",")
    assert run(tmp_path, [note], [f"stretch:{row}   {reason}"])[0] == []
    swapped = reason.replace(" at tt", " at XX").replace(" at ss", " at tt").replace(" at XX", " at ss")
    problems, _ = run(tmp_path, [note], [f"stretch:{row}   {swapped}"])
    assert len(problems) == 2
    assert all(problem.startswith(f"stretch:{row}: the reason gives ") for problem in problems)


@pytest.mark.parametrize("reason, wrong", [
    ("17.2 % of vdd at tt and 18 at ss", False),
    ("17.1643 % of vdd at tt and 18.035 at ss", False),
    ("17.17 % of vdd at tt and 18.03 at ss", True),
    ("17.16 % of vdd at tt and 18.02 at ss", True),
    ("34.33 % of vdd at tt and 18.03 at ss", True),
])
def test_figure_against_rounding(tmp_path, reason, wrong):
    problems, _ = run(tmp_path, [HIGH_TT_WORSE], [f"stretch:inv_high_T2p5   {reason}"])
    assert bool(problems) == wrong


def test_count_is_exact(tmp_path):
    note = "stretch row inv_low_T2p5, missed: 9 outputs (at most 0) at ss; 2 values from 0 to 9, 1 outside"
    assert run(tmp_path, [note], ["stretch:inv_low_T2p5   0 outputs at tt and 9 at ss"])[0] == []
    problems, _ = run(tmp_path, [note], ["stretch:inv_low_T2p5   0 outputs at tt and 10 at ss"])
    assert problems == ["stretch:inv_low_T2p5: the reason gives 10 at ss, the run 9"]


def test_corner_missing_from_reason(tmp_path):
    problems, _ = run(tmp_path, [HIGH_TT_WORSE], ["stretch:inv_high_T2p5   17.16 % of vdd at tt"])
    assert problems == ["stretch:inv_high_T2p5: the reason gives no figure at ss, where the run gave 18.035"]


def test_single_corner_row(tmp_path):
    note = "stretch row inv_saving_T12p5, missed: 40.3697 % (at least 60) at tt"
    assert run(tmp_path, [note], ["stretch:inv_saving_T12p5   40.37 % at tt"])[0] == []
    problems, _ = run(tmp_path, [note], ["stretch:inv_saving_T12p5   40.37 % at tt and 41 at ss"])
    assert problems == ["stretch:inv_saving_T12p5: the reason gives 41 at ss, where the run measured nothing"]


def test_row_for_unknown_spec_row(tmp_path):
    problems, _ = run(tmp_path, [], ["stretch:inv_gain_T2p5   12 % at tt"])
    assert problems == [f"stretch:inv_gain_T2p5: {tmp_path / 'limits.toml'} has no row inv_gain_T2p5"]


def test_row_for_binding_row(tmp_path):
    problems, _ = run(tmp_path, [], ["stretch:inv_function_T12p5   0 outputs at tt"])
    assert problems == [f"stretch:inv_function_T12p5: inv_function_T12p5 is a binding row of "
                        f"{tmp_path / 'limits.toml'}, not a stretch row"]


def test_not_measured_with_bench_needs_row(tmp_path):
    problems, _ = run(tmp_path, [NO_VALUE], [])
    assert problems == ["stretch:inv_saving_T12p5 is missing: its cell's bench ran and printed no value for it"]
    problems, _ = run(tmp_path, [NO_VALUE], ["stretch:inv_saving_T12p5   40 % at tt"])
    assert problems == ["stretch:inv_saving_T12p5: the run did not measure it, so its reason must begin "
                        "'not measured'"]


def test_not_measured_without_bench_needs_spec_row(tmp_path):
    problems, _ = run(tmp_path, [NO_BENCH], ["lib:spec:inv_*   other cell"])
    assert problems == ["stretch:nand_saving_T12p5 is missing: its cell has no bench yet, and no lib:spec row holds it"]


def test_missed_row_said_not_measured(tmp_path):
    problems, _ = run(tmp_path, [HIGH_TT_WORSE], ["stretch:inv_high_T2p5   not measured: 17.16 at tt and 18.03 at ss"])
    assert problems == ["stretch:inv_high_T2p5: the reason says not measured, but the run measured it"]


def test_pattern_and_twice(tmp_path):
    problems, _ = run(tmp_path, [], ["stretch:inv_*   any", "stretch:inv_high_T2p5   1 at tt and 2 at ss",
                                     "stretch:inv_high_T2p5   1 at tt and 2 at ss"], figures={"inv_high_T2p5": 75})
    assert problems[:2] == ["stretch:inv_*: a stretch: row names one row, never a pattern",
                            "stretch:inv_high_T2p5: listed twice"]


@pytest.mark.parametrize("report, says", [
    (False, "no signoff report at"),
    ("{\"checks\": {\"spec\": ", "cannot be read"),
    ({"checks": {"lvs": {}}}, "has no spec check"),
    ({"checks": {"spec": {"notes": "text", "figures": {}}}}, "no list of notes"),
    ({"checks": {"spec": {"notes": ["stretch row inv_high_T2p5 missed"], "figures": {}}}}, "unparsed stretch note"),
], ids=["missing", "garbled", "no-spec", "notes-not-list", "note-garbled"])
def test_unreadable_report(tmp_path, capsys, report, says):
    with pytest.raises(stretch.StretchError, match=says):
        run(tmp_path, [], [], report=report)
    (tmp_path / "report.json").unlink(missing_ok=True)
    if report is not False:
        (tmp_path / "report.json").write_text(report if isinstance(report, str) else json.dumps(report))
    code = stretch.main(["--report", str(tmp_path / "report.json"), "--pending", str(tmp_path / "pending"),
                         "--limits", str(tmp_path / "limits.toml")])
    captured = capsys.readouterr()
    assert code == 2 and captured.out == "" and len(captured.err.splitlines()) == 1


def test_unparsed_missed_note(tmp_path):
    note = "stretch row inv_high_T2p5, missed: about seventeen"
    with pytest.raises(stretch.StretchError, match="unparsed note"):
        run(tmp_path, [note], ["stretch:inv_high_T2p5   17 at tt and 18 at ss"])


def test_three_values_cannot_be_placed(tmp_path):
    note = "stretch row inv_high_T2p5, missed: 17 % (at least 70) at tt; 3 values from 17 to 19, 3 outside"
    with pytest.raises(stretch.StretchError, match="cannot be told apart"):
        run(tmp_path, [note], ["stretch:inv_high_T2p5   17 at tt and 18 at ss"])


def test_exit_codes(tmp_path, capsys):
    run(tmp_path, [HIGH_TT_WORSE], [])
    arguments = ["--report", str(tmp_path / "report.json"), "--pending", str(tmp_path / "pending"),
                 "--limits", str(tmp_path / "limits.toml")]
    assert stretch.main(arguments) == 1
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 2 and lines[-1].endswith("1 wrong")
    (tmp_path / "pending").write_text("stretch:inv_high_T2p5   17.16 at tt and 18.03 at ss\n")
    assert stretch.main(arguments) == 0


def test_unreadable_limits_and_pending(tmp_path):
    run(tmp_path, [], [])
    (tmp_path / "pending").unlink()
    with pytest.raises(stretch.StretchError, match="no pending list at"):
        stretch.check(tmp_path / "report.json", tmp_path / "pending", tmp_path / "limits.toml")
    (tmp_path / "pending").write_text("")
    (tmp_path / "limits.toml").write_text("[[spec]\nname = ")
    with pytest.raises(stretch.StretchError, match="limits file .* cannot be read"):
        stretch.check(tmp_path / "report.json", tmp_path / "pending", tmp_path / "limits.toml")
    (tmp_path / "limits.toml").write_text(LIMITS.replace("min = 70\n", "", 1))
    with pytest.raises(stretch.StretchError, match="needs exactly one of min and max"):
        stretch.check(tmp_path / "report.json", tmp_path / "pending", tmp_path / "limits.toml")
