"""Datasheet generator tests"""

import importlib.util
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "datasheet"

specification = importlib.util.spec_from_file_location("datasheet", ROOT / "doc" / "datasheet.py")
datasheet = importlib.util.module_from_spec(specification)
specification.loader.exec_module(datasheet)


@pytest.fixture
def signoff(tmp_path):
    folder = tmp_path / "signoff"
    shutil.copytree(CASE / "signoff", folder)
    return folder


def table_line(text, about):
    lines = [line for line in text.splitlines() if line.startswith(f"| {about}")]
    assert len(lines) == 1, f"{about!r} is in {len(lines)} lines"
    return [cell.strip() for cell in lines[0].strip("|").split("|")]


@pytest.mark.parametrize("order", ["as written", "reversed"])
def test_row_carries_corner_and_source(signoff, order):
    if order == "reversed":
        values = signoff / "sawrex" / "spec" / "values.csv"
        header, *lines = values.read_text().splitlines()
        values.write_text("\n".join([header, *reversed(lines)]) + "\n")
    print(f"reading the made-up run, its values {order}")
    run = datasheet.read_run("sawrex", signoff)
    text = datasheet.performance_table(run, {"sawrex:spec:lv_demux"})
    header = [cell.strip() for cell in text.splitlines()[0].strip("|").split("|")]
    assert header == ["figure", "limit", "tt", "ss", "ff", "ss_cold", "worst at", "source", "status"]

    print("checking the eye height row: ss only, extracted bank, met")
    cells = table_line(text, "eye height at the sampler inputs")
    assert cells[1] == "at least 70 mVppd"
    assert cells[2:6] == ["", "91.5", "", ""]
    assert cells[6] == "91.5 mVppd at ss"
    assert cells[7] == "transistors, extracted samp_bank_front"
    assert cells[8] == "met"

    print("checking the return loss row: every corner, schematic, worst at ss")
    cells = table_line(text, "differential return loss")
    assert cells[2:6] == ["12.75", "9.25", "12.5", "11.5"]
    assert cells[6] == "9.25 dB at ss"
    assert cells[7] == "transistors, schematic"

    print("checking the model, the mismatch samples and the pending row")
    cells = table_line(text, "model timing margin")
    assert cells[0].endswith("(stretch)") and cells[7] == "model"
    cells = table_line(text, "worst data-sampler offset")
    assert cells[2] == "1.25 to 2.5 (2 samples)"
    cells = table_line(text, "peak voltage between any two terminals")
    assert cells[2:4] == ["1.4", "1.33"] and cells[8] == "**unmet**, missed"


def test_unmet_rows_and_open_parts(signoff):
    run = datasheet.read_run("sawrex", signoff)
    items = datasheet.read_pending(CASE / "pending")
    print("checking the unmet rows against the made-up pending list")
    unmet = datasheet.unmet_rows_table(items, [run])
    cells = table_line(unmet, "`lv_demux` (sawrex)")
    assert cells[1:3] == ["at most 1.32 V", "1.4 V at tt"]
    cells = table_line(unmet, "`flow_setup_slack` (sawrex)")
    assert cells[1:3] == ["at least 0 ns", "not in this run's table"]
    parts = datasheet.open_parts_table(items)
    assert "`datasheet`" in parts and "lv_demux" not in parts


@pytest.mark.parametrize("missing", ["spec/table.md", "spec/values.csv", "report.json",
                                     "spec/model/tt/command.log"])
def test_missing_file_fails(signoff, tmp_path, missing):
    (signoff / "sawrex" / missing).unlink()
    print(f"checking that the generator stops without {missing}")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.write_datasheet(signoff, tmp_path / "datasheet.md", pending=CASE / "pending",
                                  com_table="| COM |")
    assert not (tmp_path / "datasheet.md").exists()


def test_missing_run_fails(tmp_path, capsys):
    print("checking that main fails with no sign-off run")
    assert datasheet.main(["--signoff", str(tmp_path), "--output", str(tmp_path / "sheet.md")]) == 1
    assert "datasheet failed" in capsys.readouterr().err


@pytest.mark.parametrize("garble", ["value", "header", "row", "corner"])
def test_garbled_input_fails(signoff, garble):
    spec = signoff / "sawrex" / "spec"
    if garble == "value":
        text = (spec / "values.csv").read_text().replace("91.5", "high")
        (spec / "values.csv").write_text(text)
    elif garble == "header":
        text = (spec / "table.md").read_text().replace("| Worst |", "| Value |")
        (spec / "table.md").write_text(text)
    elif garble == "row":
        with open(spec / "table.md", "a") as handle:
            handle.write("| a row that no configuration holds | at most 1 | 0 |  | tt | 0 | 0 | met |\n")
    else:
        text = (spec / "values.csv").read_text().replace("eye_height,ss,", "eye_height,sf,")
        (spec / "values.csv").write_text(text)
    print(f"checking that a garbled {garble} stops the generator")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_run("sawrex", signoff)


def test_logic_ports_and_registers():
    ports = {name: (direction, width) for name, direction, width, _ in datasheet.logic_ports()}
    print(f"checking {len(ports)} logic ports and the register addresses")
    assert ports["DATA"] == ("input", 64) and ports["ROT"] == ("output", 8)
    assert ports["RESET"] == ("input", 1) and len(ports) == 19
    addresses = {name: address for address, name, _ in datasheet.registers()}
    assert addresses["CONTROL"] == 0x00 and addresses["STATUS"] == 0x08
    assert addresses["CHECK_WORDS"] == 0x12


def test_whole_datasheet(signoff, tmp_path):
    from model.link import typical

    print("saving the typical link as the made-up run's model link")
    typical().save(signoff / "sawrex" / "spec" / "model" / "tt" / "link.npz")
    output = tmp_path / "datasheet.md"
    datasheet.write_datasheet(signoff, output, pending=CASE / "pending", com_table="| COM table |")
    text = output.read_text()
    print("checking the sections, the run, the statistical eye and the eye plot")
    for heading in ["## Operating conditions", "### rx_slice", "### sawrex_logic", "## Registers",
                    "## Performance", "## Channel", "## Plots", "## Unmet rows", "## Open items"]:
        assert heading in text
    assert "doc/datasheet.py" in text.splitlines()[2]
    assert "| COM table |" in text
    assert "`signoff run signoff/sawrex.toml` (signoff 1.6c), OPEN" in text
    assert "| tt | 85.2 | 0.688 | 0.550 | 2 | 1.12 |" in text
    assert (tmp_path / "eyes.png").stat().st_size > 1000


def test_drawn_cells():
    print("checking which cells the configurations take as drawn")
    drawn = {name: datasheet.read_configuration(ROOT / "signoff" / f"{name}.toml").drawn_cells
             for name in ("sawrex", "supplies", "bank")}
    assert drawn == {"sawrex": {"samp_bank_front"}, "supplies": set(), "bank": {"samp_bank_front"}}


def test_analog_run_names_its_layout(signoff):
    print("checking the made-up bank run: the figure comes from the extracted bank")
    run = datasheet.read_run("bank", signoff)
    cells = table_line(datasheet.performance_table(run, set()), "worst deviation of the eight")
    assert cells[2:4] == ["0.25", "0.5"] and cells[-3] == "0.5 ps at ss"
    assert cells[-2] == "transistors, extracted samp_bank_front"

    print("checking that a netlist of no known kind stops the generator")
    values = signoff / "bank" / "spec" / "values.csv"
    values.write_text(values.read_text().replace("0.5,ps,layout", "0.5,ps,guess"))
    with pytest.raises(datasheet.DatasheetError):
        datasheet.performance_table(datasheet.read_run("bank", signoff), set())


def test_corner_of_reads_a_mismatch_sample_as_printed_by_signoff():
    print("datasheet: 'tt sample 1' belongs to tt, a sample of an unknown corner fails")
    assert datasheet.corner_of("tt sample 1", ["tt", "ss"]) == "tt"
    assert datasheet.corner_of("ss_cold", ["tt", "ss_cold"]) == "ss_cold"
    with pytest.raises(datasheet.DatasheetError):
        datasheet.corner_of("nokit sample 1", ["tt", "ss"])
