import importlib.util
from pathlib import Path

import numpy as np
import pytest

PATH = Path(__file__).resolve().parents[1] / "benches" / "stress.py"
SPEC = importlib.util.spec_from_file_location("stress", PATH)
stress = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(stress)

NETLIST = """
* two-device cell
.subckt cell A Y VCC VEE VB
XQ1 VCC A F VEE npn13g2 nx=1
XQT Y VB T VEE npn13g2 nx=2
X0 F VEE VEE rppd l=20u w=1u
.ends cell
"""

DRIVE = """
* stress: tran 2p 4n
VCC VCC 0 {vdd}
XDUT A Y VCC 0 VB cell
"""

TABLE = """
corner = "hbt_wcs"
temperature = 125
emitter_area = 0.063
method = "synthetic"

[[point]]
vce = 0.30
ic_peak = 1.0
ft_peak = 300.0
jck = 20.0

[[point]]
vce = 1.60
ic_peak = 2.0
ft_peak = 300.0
jck = 40.0
"""

SOA_LINE = "Instance: q.xdut.xq3b.qnpn13g2 Model: xdut.xq3b:npn13g2_nx_vbic |Vce|=1.99646 has exceeded Vce_max=1.6"
ITERATE_LINE = "OSDI(debug) n.xdut.x1.nr1: WARNING: V(i1,c) voltage is greater than specified by vmax"


def table(tmp_path, text=TABLE):
    path = tmp_path / "jck.toml"
    path.write_text(text)
    return stress.read_jck(path)


def hbt(nx=1):
    return stress.Hbt("xdut.xq1", "c", "b", "e", nx)


def waves(collector, emitter, base=None, ic=None):
    collector = np.asarray(collector, dtype=float)
    device = hbt()
    return {
        "v(c)": collector,
        "v(b)": np.asarray(base if base is not None else collector, dtype=float),
        "v(e)": np.asarray(emitter, dtype=float),
        device.current("ic"): np.asarray(ic if ic is not None else np.full(len(collector), 1e-3), dtype=float),
    }


def figures(lines):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in lines if " = " in line}


def write_raw(path, plot, names, rows):
    header = [
        "Title: synthetic",
        "Date: none",
        f"Plotname: {plot}",
        "Flags: real",
        f"No. Variables: {len(names)}",
        f"No. Points: {len(rows)}",
        "Variables:",
        *[f"\t{index}\t{name}\t{'time' if name == 'time' else 'voltage'}" for index, name in enumerate(names)],
        "Binary:",
    ]
    path.write_bytes(("\n".join(header) + "\n").encode() + np.asarray(rows, dtype="<f8").tobytes())


@pytest.mark.parametrize("peak", [1.6 - 1e-9, 1.6 + 1e-9])
def test_vce_next_to_the_limit_is_reported_exactly(tmp_path, peak):
    # an off device, whose small current keeps the density inside the table
    times = np.array([0.0, 1e-9, 2e-9])
    data = waves([1.0, 1.0 + peak, 1.2], [0.0, 1.0, 0.0], ic=[1e-3, 1e-6, 1e-3])
    results = stress.measure([hbt()], times, data, table(tmp_path))
    printed = figures(stress.report(results, [], 3.6))["vce"]
    assert printed == peak
    assert (printed > 1.6) == (peak > 1.6)


@pytest.mark.parametrize("values", [[1.2, 1.5], [1.5, 1.2]])
def test_largest_in_both_orders(values):
    times = np.array([1e-9, 2e-9])
    assert stress.largest(np.array(values), times) == (1.5, times[values.index(1.5)])


@pytest.mark.parametrize("first, second", [(1.1, 1.3), (1.3, 1.1)])
def test_largest_vce_over_a_transient_in_both_orders(tmp_path, first, second):
    times = np.array([0.0, 1e-9, 2e-9])
    results = stress.measure([hbt()], times, waves([first, 0.9, second], [0.0, 0.0, 0.0]), table(tmp_path))
    assert results[0]["vce"] == (1.3, times[0] if first > second else times[2])


@pytest.mark.parametrize("share", [1.0 - 1e-6, 1.0 + 1e-6])
def test_density_next_to_one(tmp_path, share):
    jck = table(tmp_path)
    nx = 2
    limit = nx * 0.063 * 30.0 * 1e-3
    device = stress.Hbt("xdut.xq1", "c", "b", "e", nx)
    times = np.array([0.0, 1e-9])
    data = waves([0.95, 0.95], [0.0, 0.0], ic=[0.5 * limit, share * limit])
    data[device.current("ic")] = data.pop(hbt().current("ic"))
    results = stress.measure([device], times, data, jck)
    printed = figures(stress.report(results, [], 3.6))["density"]
    assert printed == pytest.approx(share, rel=1e-12)
    assert (printed > 1.0) == (share > 1.0)


def test_density_interpolates_jck(tmp_path):
    jck = table(tmp_path)
    ratio = stress.density(hbt(), np.array([0.0]), np.array([0.063 * 25.0e-3]), np.array([0.625]), jck)
    assert ratio[0] == pytest.approx(1.0)


@pytest.mark.parametrize("vce", [0.30 - 1e-4, 1.60 + 1e-4])
def test_conducting_sample_past_each_end_of_the_table_fails(tmp_path, vce):
    with pytest.raises(stress.StressError, match="outside the j_CK table"):
        stress.density(hbt(), np.array([0.0]), np.array([1e-3]), np.array([vce]), table(tmp_path))


@pytest.mark.parametrize("vce", [0.30 + 1e-4, 1.60 - 1e-4])
def test_sample_just_inside_each_end_of_the_table_passes(tmp_path, vce):
    ratio = stress.density(hbt(), np.array([0.0]), np.array([1e-3]), np.array([vce]), table(tmp_path))
    assert 0 < ratio[0] < 1


def test_small_current_outside_the_table_passes(tmp_path):
    # below 1 % of the current at the nearest point, as for an off device
    current = 0.009 * 0.063 * 20.0e-3
    ratio = stress.density(hbt(), np.array([0.0]), np.array([current]), np.array([0.1]), table(tmp_path))
    assert ratio[0] == pytest.approx(0.009)


def test_table_with_missing_key_fails(tmp_path):
    with pytest.raises(stress.StressError, match="lacks emitter_area"):
        table(tmp_path, TABLE.replace("emitter_area = 0.063\n", ""))


def test_unsorted_table_fails(tmp_path):
    with pytest.raises(stress.StressError, match="not sorted"):
        table(tmp_path, TABLE.replace("vce = 1.60", "vce = 0.20"))


def test_missing_table_fails(tmp_path):
    with pytest.raises(stress.StressError, match="j_CK table .* is missing"):
        stress.read_jck(tmp_path / "absent.toml")


def test_reads_a_result_file(tmp_path):
    path = tmp_path / "tran.raw"
    write_raw(path, "Transient Analysis", ["time", "v(c)"], [[0.0, 1.0], [1e-9, 1.5]])
    data = stress.read_raw(path, "Transient Analysis", ["time", "v(c)"])
    assert list(data["v(c)"]) == [1.0, 1.5]


def test_missing_result_file_fails(tmp_path):
    with pytest.raises(stress.StressError, match="is missing"):
        stress.read_raw(tmp_path / "tran.raw", "Transient Analysis", ["time"])


def test_garbled_result_file_fails(tmp_path):
    path = tmp_path / "tran.raw"
    path.write_text("Title: synthetic\nPlotname: Transient Analysis\nNo. Variables: 2\nNo. Points: many\n")
    with pytest.raises(stress.StressError, match="is garbled"):
        stress.read_raw(path, "Transient Analysis", ["time"])


def test_truncated_result_file_fails(tmp_path):
    path = tmp_path / "tran.raw"
    write_raw(path, "Transient Analysis", ["time", "v(c)"], [[0.0, 1.0], [1e-9, 1.5], [2e-9, 1.2]])
    path.write_bytes(path.read_bytes()[:-16])
    with pytest.raises(stress.StressError, match="is truncated"):
        stress.read_raw(path, "Transient Analysis", ["time", "v(c)"])


def test_result_file_without_a_device_fails(tmp_path):
    path = tmp_path / "tran.raw"
    write_raw(path, "Transient Analysis", ["time", "v(c)"], [[0.0, 1.0]])
    with pytest.raises(stress.StressError, match=r"lacks i\(@q.xdut.xq1.qnpn13g2\[ic\]\)"):
        stress.read_raw(path, "Transient Analysis", ["time", "v(c)", hbt().current("ic")])


def test_result_file_of_another_analysis_fails(tmp_path):
    path = tmp_path / "op.raw"
    write_raw(path, "Operating Point", ["v(c)"], [[1.0]])
    with pytest.raises(stress.StressError, match="not 'Transient Analysis'"):
        stress.read_raw(path, "Transient Analysis", ["v(c)"])


def test_soa_warning_fails():
    with pytest.raises(stress.StressError, match="safe operating area exceeded: .*Vce_max"):
        stress.check_log(f"Doing analysis at TEMP = -40\n{SOA_LINE}\nNo. of Data Rows : 1\n", "")


def test_known_notices_and_recovered_stepping_pass():
    stderr = "\n".join(
        [
            "The temperature limiting function received NaN.",
            "Please check your power dissipation and improve your heat sink Rth!",
            "    This message will be shown only once.",
            "Note: Starting dynamic gmin stepping",
            "Warning: Dynamic gmin stepping failed",
            "Note: Starting true gmin stepping",
            "Note: True gmin stepping completed",
        ]
    )
    stress.check_log(f"Doing analysis at TEMP = 125\n{ITERATE_LINE}\nNo. of Data Rows : 1\n", stderr)


def test_unrecovered_stepping_fails():
    stderr = "Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n"
    with pytest.raises(stress.StressError, match="did not converge"):
        stress.check_log("", stderr)


def test_transient_op_fails():
    with pytest.raises(stress.StressError, match="Transient op started"):
        stress.check_log("", "Note: Transient op started\nNote: Transient op finished successfully\n")


def test_resistor_warning_in_time_steps_fails():
    stdout = f"Doing analysis at TEMP = 125\nInitial Transient Solution\n{ITERATE_LINE}\n"
    with pytest.raises(stress.StressError, match="outside an operating point"):
        stress.check_log(stdout, "")


def test_error_line_fails():
    with pytest.raises(stress.StressError, match="ngspice reported: Error: unknown subckt"):
        stress.check_log("Error: unknown subckt: xdut a y vcc 0 vb cell\n", "")


def test_finds_hbts_and_tails():
    subcircuits = stress.read_netlist(NETLIST)
    _, _, instances = stress.read_drive(DRIVE)
    hbts = stress.find_hbts(subcircuits, instances)
    assert [(item.path, item.collector, item.base, item.emitter, item.nx, item.tail) for item in hbts] == [
        ("xdut.xq1", "vcc", "a", "xdut.f", 1, False),
        ("xdut.xqt", "y", "vb", "xdut.t", 2, True),
    ]
    assert hbts[1].current("ic") == "i(@q.xdut.xqt.qnpn13g2[ic])"


def test_named_tail_must_exist():
    hbts = stress.find_hbts(stress.read_netlist(NETLIST), stress.read_drive(DRIVE)[2])
    with pytest.raises(stress.StressError, match="XDUT.XQ9, which is no HBT"):
        stress.mark_tails(hbts, ["xdut.xq9"])


def test_drive_without_transient_fails():
    with pytest.raises(stress.StressError, match="no '\\* stress: tran"):
        stress.read_drive(DRIVE.replace("* stress: tran 2p 4n\n", ""))


def test_drive_with_garbled_directive_fails():
    with pytest.raises(stress.StressError, match="cannot read the drive file's line"):
        stress.read_drive(DRIVE.replace("tran 2p 4n", "tran 2p"))


def test_tail_loss():
    device = stress.Hbt("xdut.xqt", "c", "vb", "t", 2, True)
    name = device.current("ic")
    loss, low, high = stress.tail_loss(device, {name: np.array([0.98e-3])}, {name: np.array([1.0e-3])})
    assert loss == pytest.approx(2.0)
    assert (low, high) == (0.98e-3, 1.0e-3)
