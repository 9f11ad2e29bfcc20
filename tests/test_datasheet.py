import importlib.util
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests/cases/datasheet_run"

spec = importlib.util.spec_from_file_location("datasheet", ROOT / "doc/datasheet.py")
datasheet = importlib.util.module_from_spec(spec)
spec.loader.exec_module(datasheet)

ABSENT = datasheet.ABSENT


def copy_case(tmp_path):
    run = tmp_path / "run"
    shutil.copytree(CASE, run)
    return run


def edit(path, old, new):
    text = path.read_text()
    assert old in text, f"{old!r} is not in {path}"
    path.write_text(text.replace(old, new))


def render(tmp_path, *runs, template=None):
    """Render the datasheet of the runs into tmp_path/out and return its text."""
    out = tmp_path / "out"
    out.mkdir(exist_ok=True)
    arguments = [str(run) for run in runs] + ["--out", str(out / "datasheet.md"), "--record", str(out / "record.csv"),
                                              "--runs-table", str(out / "runs.csv")]
    if template is not None:
        (tmp_path / "template.md").write_text(template)
        arguments += ["--template", str(tmp_path / "template.md")]
    if not runs:
        arguments.append("--from-record")
    assert datasheet.main(arguments) == 0
    return (out / "datasheet.md").read_text()


def read_run(run, template_text):
    limits = datasheet.read_limits()
    return datasheet.read_run(run, 1, datasheet.used_figures(template_text), limits)


def table_row(text, first_cell):
    rows = [line for line in text.splitlines() if line.startswith(f"| {first_cell} |")]
    assert len(rows) == 1, rows
    return [cell.strip() for cell in rows[0].strip("|").split("|")]


# table cells from the whole template

def test_values_land_in_their_cells(tmp_path):
    text = render(tmp_path, CASE)
    assert table_row(text, "INL, endpoint fit, with quantization")[2:6] == ["0.42 (slow)", "0.67", "0.95 (fast)", "LSB"]
    assert table_row(text, "Code error against M (Cx + Cpad) / Cref")[2:5] == ["2.86 (slow)", "3.41", "3.73 (fast)"]
    assert table_row(text, "Fast conversion at 6.8 pF, START falling to DONE")[1:4] == ["377 (fast)", "623", "715 (slow)"]
    assert table_row(text, "Bias start-up after EN rises, supply settled")[1:4] == ["6.7 (fast)", "9.28", "15.7 (slow)"]
    assert table_row(text, "4.7")[1:7] == ["36", "33", "40", "455", "522", "281"]
    assert table_row(text, "grucap_core (oscillators, trim legs, swap matrix, Cref array)")[1] == "29649"


def test_gain_rows_keep_their_supply(tmp_path):
    text = render(tmp_path, CASE)
    rows = [line for line in text.splitlines() if line.startswith("| Ratio gain |")]
    assert [row.split("|")[3:6] for row in rows] == [
        [" 0.8768 (fast) ", " not in this run ", " 0.8768 (fast) "],
        [" 0.9186 (slow) ", " not in this run ", " 0.9186 (slow) "]]
    corner_supply = table_row(text, "Ratio gain, slope of Tx / Tref against Cx / Cref")
    assert corner_supply[2:5] == ["0.8913 (fast)", "0.9042", "0.9042 (typ)"]


def test_source_and_run_are_named(tmp_path):
    text = render(tmp_path, CASE)
    assert table_row(text, "INL, endpoint fit, with quantization")[-1] == "convert at typ, slow and fast, extracted core, run 1"
    assert table_row(text, "Bias reference current")[-1] == "startup at typ, slow and fast (ramp=1e-05), schematic, run 1"
    assert table_row(text, "Period mismatch after trim, worst sample")[2:] == [
        "0.21", "%", "at most 0.3", "trim, 2 samples at typ, extracted core, run 1"]
    assert "| 1 | tests/cases/datasheet_run |" in text
    assert "SIGNOFF OPEN" in text


# min and max over corners, in both orders

SMALL = "| x | {{row convert.inl_lsb}} |\n"


@pytest.mark.parametrize("slow, fast, low, high", [("0.42", "0.95", "0.42 (slow)", "0.95 (fast)"),
                                                   ("0.95", "0.42", "0.42 (fast)", "0.95 (slow)")])
def test_min_and_max_follow_the_values(tmp_path, slow, fast, low, high):
    run = copy_case(tmp_path)
    for corner, value, old in (("slow", slow, "0.42"), ("fast", fast, "0.95")):
        edit(run / f"spec/convert/{corner}/command.log", f"inl_lsb = {old}", f"inl_lsb = {value}")
        edit(run / "spec/values.csv", f"inl_fast,{corner},{old},", f"inl_fast,{corner},{value},")
    assert render(tmp_path, run, template=SMALL).splitlines()[1] == f"| x | {low} | 0.67 | {high} |"


@pytest.mark.parametrize("fast, slow, worst", [("0.8768", "0.9186", "3.03 % (at fast vdd=0.9)"),
                                               ("0.9186", "0.8768", "3.03 % (at slow vdd=1.32)")])
def test_gain_spread_picks_the_worst_in_both_orders(tmp_path, fast, slow, worst):
    run = copy_case(tmp_path)
    for folder, row, value, old in (("fast_vdd_0.9", "gain_fast_lo,fast vdd=0.9", fast, "0.8768"),
                                    ("slow_vdd_1.32", "gain_slow_hi,slow vdd=1.32", slow, "0.9186")):
        edit(run / f"spec/ratio_gain/{folder}/command.log", f"gain = {old}", f"gain = {value}")
        edit(run / "spec/values.csv", f"{row},{old},", f"{row},{value},")
    assert render(tmp_path, run, template="{{spread ratio_gain.gain}}\n").splitlines()[1] == worst


@pytest.mark.parametrize("first, second", [("0.21", "0.08"), ("0.08", "0.21")])
def test_worst_trimmed_sample_in_both_orders(tmp_path, first, second):
    run = copy_case(tmp_path)
    for sample, value, old in ((1, first, "0.21"), (2, second, "0.08")):
        edit(run / f"spec/trim/typ_sample_{sample}/command.log", f"mismatch_trimmed_pct = {old}",
             f"mismatch_trimmed_pct = {value}")
        edit(run / "spec/values.csv", f"typ sample {sample},{old},", f"typ sample {sample},{value},")
    text = render(tmp_path, run, template="{{samples trim.mismatch_trimmed_pct maxabs}} {{samples trim.mismatch_untrimmed_pct sigma}}\n")
    assert text.splitlines()[1] == "0.21 1.42"


# absent figures

def test_absent_figures_say_so(tmp_path):
    text = render(tmp_path, CASE)
    assert table_row(text, "Capacitance noise, rms, without quantization (estimate)")[2:5] == [ABSENT] * 3
    assert table_row(text, "Capacitance noise, rms, without quantization (estimate)")[-1] == f"model, {ABSENT}"
    assert table_row(text, "Worst setup slack, slow and fast Liberty, 5 % derate")[1] == ABSENT
    assert table_row(text, "VDDA current, EN low")[2:5] == [ABSENT] * 3
    assert f"*Fine-mode transfer and INL: {ABSENT}.*" in text
    assert not (tmp_path / "out" / "datasheet_fine.png").exists()


def test_a_figure_missing_from_one_corner(tmp_path):
    run = copy_case(tmp_path)
    edit(run / "spec/convert/slow/command.log", "err47_lsb = 2.86\n", "")
    text = render(tmp_path, run, template="| x | {{row convert.err47_lsb}} | {{value convert.err47_lsb slow}} |\n")
    assert text.splitlines()[1] == f"| x | 3.41 (typ) | 3.41 | 3.73 (fast) | {ABSENT} |"


def test_plot_caption_names_the_corners_it_lacks(tmp_path):
    run = copy_case(tmp_path)
    for folder in ("slow", "fast", "fast_vdd_0.9", "slow_vdd_1.32"):
        shutil.rmtree(run / f"spec/ratio_gain/{folder}")
    table = run / "spec/values.csv"
    table.write_text("".join(line for line in table.read_text().splitlines(keepends=True)
                             if not line.startswith(("gain_slow", "gain_fast"))))
    text = render(tmp_path, run)
    assert ("in the direct state, from ratio_gain at typ, extracted core, run 1. "
            f"Slow and fast are {ABSENT}.*") in text


def test_bench_outside_the_template_is_listed(tmp_path):
    text = render(tmp_path, CASE)
    assert "| logic_low | vdd_low | typ | 0.9 | schematic | 1 |" in text
    assert "| logic_low | failures_low | typ | 0 | schematic | 1 |" in text


# garbled or inconsistent input

def test_garbled_values_csv_fails(tmp_path):
    run = copy_case(tmp_path)
    edit(run / "spec/values.csv", "inl_fast,slow,0.42,", "inl_fast,slow,0.4x2,")
    with pytest.raises(datasheet.RunError, match="values.csv line 3"):
        read_run(run, SMALL)


def test_values_csv_with_a_short_line_fails(tmp_path):
    run = copy_case(tmp_path)
    edit(run / "spec/values.csv", "inl_fast,slow,0.42,LSB,schematic", "inl_fast,slow,0.42")
    with pytest.raises(datasheet.RunError, match="3 fields"):
        read_run(run, SMALL)


def test_values_csv_with_another_header_fails(tmp_path):
    run = copy_case(tmp_path)
    edit(run / "spec/values.csv", "row,where,value,unit,netlist", "row,value,where,unit,netlist")
    with pytest.raises(datasheet.RunError, match="header"):
        read_run(run, SMALL)


def test_garbled_log_line_fails(tmp_path):
    run = copy_case(tmp_path)
    edit(run / "spec/convert/fast/command.log", "inl_lsb = 0.95", "inl_lsb = 0.9.5")
    with pytest.raises(datasheet.RunError, match="inl_lsb is not a number"):
        read_run(run, SMALL)


def test_failed_measure_fails(tmp_path):
    run = copy_case(tmp_path)
    edit(run / "spec/startup/slow_ramp_1e-05/run.log", "tstart_en_us = 15.7", "tstart_en_us = failed")
    with pytest.raises(datasheet.RunError, match="tstart_en_us is not a number"):
        read_run(run, "{{row startup.tstart_en_us ramp=1e-05}}")


def test_values_csv_against_its_log(tmp_path):
    run = copy_case(tmp_path)
    edit(run / "spec/values.csv", "inl_fast,fast,0.95,", "inl_fast,fast,0.59,")
    with pytest.raises(datasheet.RunError, match="printed 0.95"):
        read_run(run, SMALL)


def test_missing_values_csv_fails(tmp_path):
    run = copy_case(tmp_path)
    (run / "spec/values.csv").unlink()
    with pytest.raises(datasheet.RunError, match="not a sign-off run folder"):
        read_run(run, SMALL)


def test_missing_printout_fails(tmp_path):
    run = copy_case(tmp_path)
    (run / "spec/convert/typ/command.log").unlink()
    with pytest.raises(datasheet.RunError, match="no run.log or command.log"):
        read_run(run, SMALL)


def test_same_bench_in_two_runs_fails(tmp_path):
    with pytest.raises(datasheet.RunError, match="bench convert is in run 1 and in run 2"):
        datasheet.read_runs([CASE, CASE], datasheet.used_figures(SMALL), datasheet.read_limits())


def test_a_wrong_run_folder_fails(tmp_path):
    assert datasheet.main([str(tmp_path / "nothing"), "--out", str(tmp_path / "datasheet.md"),
                           "--record", str(tmp_path / "record.csv"), "--runs-table", str(tmp_path / "runs.csv")]) == 1
    assert not (tmp_path / "datasheet.md").exists()


# sources

def test_source_follows_the_netlist(tmp_path):
    run = copy_case(tmp_path)
    (run / "spec/convert/fast/cells.spice").write_text("* The cells of bench convert\n.subckt grucap_core VDDA VSS\n.ends\n")
    _, figures = read_run(run, SMALL)
    sources = {figure.corner: figure.source for figure in figures if figure.bench == "convert" and figure.name == "inl_lsb"}
    assert sources == {"typ": "extracted core", "slow": "extracted core", "fast": "schematic"}
    (run / "spec/convert/fast/cells.spice").unlink()
    with pytest.raises(datasheet.RunError, match="no cells.spice"):
        read_run(run, SMALL)


# the trim example

def test_trim_example_takes_the_first_sample(tmp_path):
    text = render(tmp_path, CASE, template="{{example_where trim}}: {{example trim.t1_mid_us #5}} "
                                           "{{example trim.mismatch_untrimmed_pct}} {{first_pick}} "
                                           "{{example trim.trim1_code}} {{example trim.trim2_code}}\n")
    assert text.splitlines()[1] == "typ sample 1 (run 1, extracted core): 15.086 -1.16 TRIM1 = 6, TRIM2 = 9 6 10"


@pytest.mark.parametrize("bench, shown", [("trim", "held"), ("nobench", "absent")])
def test_block_follows_the_bench(tmp_path, bench, shown):
    template = f"{{{{if {bench}}}}}\nheld\n{{{{else}}}}\nabsent\n{{{{end}}}}\n"
    assert render(tmp_path, CASE, template=template).splitlines()[1] == shown


# the record

def test_record_renders_the_same_document(tmp_path):
    from_run = render(tmp_path, CASE)
    plots = {name: (tmp_path / "out" / name).read_bytes() for name in ("datasheet_period.png", "datasheet_fast.png")}
    for name in plots:
        (tmp_path / "out" / name).unlink()
    assert render(tmp_path) == from_run
    for name, data in plots.items():
        assert (tmp_path / "out" / name).read_bytes() == data
        assert len(data) < 100_000
    record = (tmp_path / "out" / "record.csv").read_text().splitlines()
    assert record[0].startswith("# generated by doc/datasheet.py")
    assert "1,convert,slow,slow,inl_lsb,0.42,extracted core" in record
    assert from_run.startswith("<!-- generated by doc/datasheet.py")


def test_garbled_record_fails(tmp_path):
    render(tmp_path, CASE)
    edit(tmp_path / "out" / "record.csv", "inl_lsb,0.42,", "inl_lsb,abc,")
    with pytest.raises(datasheet.RunError, match="is not a figure"):
        datasheet.load_record(tmp_path / "out" / "record.csv", tmp_path / "out" / "runs.csv")


# helpers

@pytest.mark.parametrize("value, digits, text", [(0.904215, 4, "0.9042"), (9.28055, 3, "9.28"), (623.4, 3, "623"), (6.7, 3, "6.7"),
                                                 (1870, 3, "1870"), (0.00212, 3, "0.00212"), (-0.35, 2, "-0.35"),
                                                 (0, 3, "0")])
def test_format_number(value, digits, text):
    assert datasheet.format_number(value, digits) == text


@pytest.mark.parametrize("folder, where", [("typ", "typ"), ("fast_vdd_0.9", "fast vdd=0.9"),
                                           ("typ_sample_12", "typ sample 12"), ("slow_ramp_1e-05", "slow ramp=1e-05")])
def test_point_folders_decode(folder, where):
    assert datasheet.decode_folder(folder, ["typ", "slow", "fast"]) == where


@pytest.mark.parametrize("folder", ["nokit_vdd_0.9", "typ_vdd"])
def test_point_folders_that_do_not_decode(folder):
    with pytest.raises(datasheet.RunError):
        datasheet.decode_folder(folder, ["typ", "slow", "fast"])


# ---- rows of the other sign-off files

def test_limits_take_the_project_rows_and_the_core_rows():
    corners, figures = datasheet.read_limits()
    assert corners[0] == "typ"
    assert figures["logic_path_margin"] == "logic_path.margin_ns"
    assert figures["inl_core"].startswith("core.")
    assert figures["noise_fine"] == "model.noise_fine_ff"


def test_limits_refuse_a_row_with_two_figures(tmp_path):
    main = tmp_path / "main.limits.toml"
    main.write_text('[[corner]]\nname = "typ"\n[[spec]]\nname = "a"\nfigure = "x.one"\n')
    other = tmp_path / "other.toml"
    other.write_text('[[spec]]\nname = "a"\nfigure = "x.two"\n')
    with pytest.raises(datasheet.RunError):
        datasheet.read_limits(main, [other])
    other.write_text('[[spec]]\nname = "b"\nfigure = "y.three"\n')
    assert datasheet.read_limits(main, [other])[1] == {"a": "x.one", "b": "y.three"}


def test_limits_fail_on_a_missing_or_garbled_file(tmp_path):
    main = tmp_path / "main.limits.toml"
    main.write_text('[[corner]]\nname = "typ"\n[[spec]]\nname = "a"\nfigure = "x.one"\n')
    with pytest.raises(datasheet.RunError):
        datasheet.read_limits(main, [tmp_path / "none.toml"])
    (tmp_path / "bad.toml").write_text("[[spec]\n")
    with pytest.raises(datasheet.RunError):
        datasheet.read_limits(main, [tmp_path / "bad.toml"])


# ---- rows over mismatch samples, and which printout a point folder holds

def sample_printouts(values):
    return {("trim", f"typ sample {index}"): {"m_pct": str(value)} for index, value in enumerate(values, 1)}


def test_statistic_of_the_samples_by_hand():
    printed = sample_printouts([1.0, 2.0, 4.0])
    # mean 7/3, sample sigma sqrt(((1-7/3)^2 + (2-7/3)^2 + (4-7/3)^2) / 2) = 1.5275
    for kind, value in (("sigma", 1.527525), ("mean", 2.333333), ("sigma/mean", 0.654654)):
        where = f"typ, {kind} of 3 samples"
        match = datasheet.STATISTIC.match(where)
        datasheet.check_statistic("t", "m", where, str(value), match, printed, "trim", "m_pct")
    # the population sigma (1.2472) and a sigma twice as large are refused
    for value in ("1.247219", "3.05505"):
        where = "typ, sigma of 3 samples"
        with pytest.raises(datasheet.RunError):
            datasheet.check_statistic("t", "m", where, value, datasheet.STATISTIC.match(where), printed, "trim",
                                      "m_pct")


def test_statistic_needs_every_sample():
    printed = sample_printouts([1.0, 2.0])
    where = "typ, sigma of 3 samples"
    with pytest.raises(datasheet.RunError):
        datasheet.check_statistic("t", "m", where, "0.7", datasheet.STATISTIC.match(where), printed, "trim", "m_pct")
    printed[("trim", "typ sample 3")] = {}
    with pytest.raises(datasheet.RunError):
        datasheet.check_statistic("t", "m", where, "0.7", datasheet.STATISTIC.match(where), printed, "trim", "m_pct")


def test_printout_of_a_command_bench_beside_its_tools_log(tmp_path):
    (tmp_path / "run.log").write_text("tool log\n")
    (tmp_path / "command.log").write_text("a = 1\n")
    assert datasheet.printout(tmp_path).name == "command.log"
    (tmp_path / "command.log").unlink()
    assert datasheet.printout(tmp_path).name == "run.log"
    (tmp_path / "run.log").unlink()
    with pytest.raises(datasheet.RunError):
        datasheet.printout(tmp_path)


def test_a_run_of_another_checkout_names_its_commit(tmp_path):
    import subprocess
    run = lambda *args: subprocess.run(["git", "-C", str(tmp_path), *args], check=True, capture_output=True)
    run("init", "-q")
    (tmp_path / "a.txt").write_text("a\n")
    run("add", "a.txt")
    run("-c", "user.name=t", "-c", "user.email=t@t", "commit", "-qm", "a")
    head = subprocess.run(["git", "-C", str(tmp_path), "rev-parse", "--short=10", "HEAD"], capture_output=True,
                          text=True).stdout.strip()
    folder = tmp_path / "build/run"
    folder.mkdir(parents=True)
    assert datasheet.commit_of(folder, None) == f"{head} of the checkout that ran it"
