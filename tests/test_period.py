import numpy as np
import pytest

from patleak import period, rawfile

VPRE = 0.8
VDD = 1.2
TIMER_VECTORS = ("pre", "wl", "bl", "cell", "sn", "plate", "ivdd", "ivpre")


def timer_vectors(periods, pulse=1e-6, retention=2e-3, idd=40e-9, ipre=0.6e-9, step=0.2e-6, stop=None,
                  line_fall=10.2e-6):
    """PRE pulses at the given periods, and a target cell that loses 200 mV in the given retention.

    The word line falls at 10 us and the bit line at line_fall; the cell leaks from the later.
    """
    rises = np.concatenate(([20e-6], 20e-6 + np.cumsum(periods)))
    if stop is None:
        stop = max(rises[-1] + 5 * pulse, 15e-6 + retention * 1.5)
    time = np.arange(0.0, stop, step)
    pre = np.zeros_like(time)
    for rise in rises:
        pre[(time >= rise) & (time < rise + pulse)] = VDD
    word_line = np.where((time > 5e-6) & (time < 10e-6), 1.5, 0.0)
    bit_line = np.where((time > 2e-6) & (time < line_fall), VPRE, 0.0)
    fall = max(10e-6, line_fall)
    cell = np.where(time < fall, VPRE, VPRE - 0.2 * (time - fall) / retention)
    sn = VPRE - 0.1 * (time % 1e-3) / 1e-3
    plate = sn - 0.013
    return {"time": time, "pre": pre, "wl": word_line, "bl": bit_line, "cell": cell, "sn": sn, "plate": plate,
            "ivdd": np.full_like(time, idd), "ivpre": np.full_like(time, ipre)}


def write(tmp_path, vectors, name="timer.raw"):
    path = tmp_path / name
    rawfile.write(path, vectors)
    return path


def timer(tmp_path, vectors):
    return period.timer_figures(period.load(write(tmp_path, vectors), TIMER_VECTORS), VPRE)


def test_known_period(tmp_path):
    result = timer(tmp_path, timer_vectors([1e-3] * 4))
    assert result["cycles"] == 3
    assert result["period_us"] == pytest.approx(1000, abs=0.5)
    assert result["retention_us"] == pytest.approx(2000, rel=1e-3)
    assert result["ratio"] == pytest.approx(0.5, rel=1e-3)
    assert result["ivdd_na"] == pytest.approx(40, rel=1e-6)
    assert result["ivpre_na"] == pytest.approx(0.6, rel=1e-6)


@pytest.mark.parametrize("periods", [[0.4e-3, 1.2e-3, 0.4e-3], [1.2e-3, 0.4e-3, 0.4e-3]])
def test_longest_and_shortest_in_either_order(tmp_path, periods):
    # the pulse before the first whole period is not counted
    result = timer(tmp_path, timer_vectors([1e-3] + periods))
    assert result["period_us"] == pytest.approx(1200, abs=0.5)
    assert result["period_min_us"] == pytest.approx(400, abs=0.5)
    assert result["ratio"] == pytest.approx(0.6, rel=1e-3)
    assert result["ratio_min"] == pytest.approx(0.2, rel=2e-3)


def test_power_up_pulse_is_not_a_period(tmp_path):
    # PRE held high from power-up until a late first fall, then normal pulses
    vectors = timer_vectors([1e-3] * 4)
    vectors["pre"][vectors["time"] < 300e-6] = VDD
    result = timer(tmp_path, vectors)
    assert result["period_us"] == pytest.approx(1000, abs=0.5)
    assert result["cycles"] == 3


@pytest.mark.parametrize("line_fall", [10.2e-6, 30e-6])
def test_retention_from_the_bit_line_falling_after_the_word_line(tmp_path, line_fall):
    # a short retention, so timing from the word line would be off by far more than the tolerance
    result = timer(tmp_path, timer_vectors([20e-6] * 4, retention=40e-6, step=0.01e-6, line_fall=line_fall))
    assert result["retention_us"] == pytest.approx(40, abs=0.02)
    assert result["ratio"] == pytest.approx(0.5, rel=2e-3)


def test_retention_from_the_word_line_falling_after_the_bit_line(tmp_path):
    # the bit line is released first, so the cell leaks from the word line's fall
    vectors = timer_vectors([20e-6] * 4, retention=40e-6, step=0.01e-6, line_fall=8e-6)
    assert timer(tmp_path, vectors)["retention_us"] == pytest.approx(40, abs=0.02)


def test_bit_line_that_never_falls_fails(tmp_path):
    vectors = timer_vectors([1e-3] * 3)
    vectors["bl"] = np.full_like(vectors["time"], VPRE)
    with pytest.raises(period.MeasureError):
        timer(tmp_path, vectors)


def test_rising_edges_not_falling(tmp_path):
    # pulses that widen, so the spacing of falling edges differs from the period
    vectors = timer_vectors([1e-3] * 3)
    time, pre = vectors["time"], vectors["pre"]
    for index, rise in enumerate(period.crossings(time, pre, VDD / 2, rising=True)):
        pre[(time >= rise) & (time < rise + (index + 1) * 50e-6)] = VDD
    assert timer(tmp_path, vectors)["period_us"] == pytest.approx(1000, abs=0.5)


@pytest.mark.parametrize("drift", [2e-3, -5e-3])
def test_plate_drift_over_whole_periods(tmp_path, drift):
    # PLATE walks away from SN at a steady rate; the figure is the change over the three periods
    vectors = timer_vectors([1e-3] * 4)
    edges = period.pre_edges(vectors)
    vectors["plate"] = vectors["plate"] + drift * vectors["time"] / (edges[-1] - edges[0])
    assert timer(tmp_path, vectors)["plate_drift_mv"] == pytest.approx(drift * 1e3, rel=1e-3)


def test_steady_plate_gives_no_drift(tmp_path):
    assert timer(tmp_path, timer_vectors([1e-3] * 4))["plate_drift_mv"] == pytest.approx(0, abs=1e-6)


def test_supply_current_sign(tmp_path):
    assert timer(tmp_path, timer_vectors([1e-3] * 3, idd=55e-9))["ivdd_na"] == pytest.approx(55, rel=1e-6)


def test_no_period_gives_zero_cycles(tmp_path):
    result = timer(tmp_path, timer_vectors([1e-3]))
    assert result["cycles"] == 0
    assert "ratio" not in result


def test_run_shorter_than_retention_fails(tmp_path):
    with pytest.raises(period.MeasureError):
        timer(tmp_path, timer_vectors([1e-3] * 3, retention=1.0, stop=5e-3))


def test_names_as_ngspice_writes_them(tmp_path):
    vectors = timer_vectors([1e-3] * 3)
    renamed = {"time": vectors["time"], "v(pre)": vectors["pre"], "v(wl)": vectors["wl"], "v(bl)": vectors["bl"],
               "v(sn)": vectors["sn"], "v(plate)": vectors["plate"],
               "v(cell)": vectors["cell"], "i(ivdd)": vectors["ivdd"], "i(ivpre)": vectors["ivpre"]}
    assert timer(tmp_path, renamed)["period_us"] == pytest.approx(1000, abs=0.5)


def test_tempco(tmp_path):
    room = write(tmp_path, timer_vectors([1e-3] * 3), "room.raw")
    hot = write(tmp_path, timer_vectors([0.1e-3] * 3, retention=0.2e-3), "hot.raw")
    result = period.tempco_figures(period.load(room, ("pre",)), period.load(hot, ("pre",)))
    assert result["period_ratio"] == pytest.approx(10, rel=1e-3)


@pytest.mark.parametrize("low, high", [(0.95e-3, 1.08e-3), (1.08e-3, 0.95e-3)])
def test_supply_takes_the_larger_change_in_either_order(tmp_path, low, high):
    runs = [period.load(write(tmp_path, timer_vectors([value] * 3), f"{index}.raw"), ("pre",))
            for index, value in enumerate((1e-3, low, high))]
    assert period.supply_figures(*runs)["period_change_pct"] == pytest.approx(8, rel=5e-3)


def test_truncated_raw_fails(tmp_path):
    path = write(tmp_path, timer_vectors([1e-3] * 3))
    path.write_bytes(path.read_bytes()[:-100])
    with pytest.raises(rawfile.RawFileError):
        rawfile.read(path)
    assert period.main(["timer", str(path), "--vpre", "0.8"]) != 0


def test_garbled_raw_fails(tmp_path):
    path = write(tmp_path, timer_vectors([1e-3] * 3))
    blob = bytearray(path.read_bytes())
    at = blob.find(b"Variables:")
    blob[at:at + 10] = b"Garbage!!!"
    path.write_bytes(bytes(blob))
    with pytest.raises(rawfile.RawFileError):
        rawfile.read(path)
    assert period.main(["timer", str(path), "--vpre", "0.8"]) != 0


def test_missing_raw_fails(tmp_path):
    assert period.main(["timer", str(tmp_path / "absent.raw"), "--vpre", "0.8"]) != 0
    assert period.main(["tempco", str(tmp_path / "a.raw"), str(tmp_path / "b.raw")]) != 0


def test_missing_vector_fails(tmp_path):
    vectors = timer_vectors([1e-3] * 3)
    del vectors["ivpre"]
    assert period.main(["timer", str(write(tmp_path, vectors)), "--vpre", "0.8"]) != 0


def test_prints_figures(tmp_path, capsys):
    assert period.main(["timer", str(write(tmp_path, timer_vectors([1e-3] * 3))), "--vpre", "0.8"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["ratio"]) == pytest.approx(0.5, rel=1e-3)


def test_ascii_raw(tmp_path):
    vectors = timer_vectors([1e-3] * 3, pulse=5e-6, step=1e-6)
    names = list(vectors)
    lines = ["Title: t", "Date: none", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(vectors['time'])}", "Variables:"]
    lines += [f"\t{i}\t{name}\tvoltage" for i, name in enumerate(names)]
    lines.append("Values:")
    for point in range(len(vectors["time"])):
        lines.append(f" {point}\t" + "\n\t".join(f"{vectors[n][point]:.12e}" for n in names))
    path = tmp_path / "ascii.raw"
    path.write_text("\n".join(lines) + "\n")
    assert period.timer_figures(period.load(path, TIMER_VECTORS), VPRE)["period_us"] == pytest.approx(1000, abs=1)
    path.write_text("\n".join(lines[:-50]) + "\n")
    with pytest.raises(rawfile.RawFileError):
        rawfile.read(path)


@pytest.mark.parametrize("low, high", [(0.996e-3, 1.003e-3), (1.003e-3, 0.996e-3)])
def test_plate_path_prints_the_larger_change(tmp_path, capsys, low, high):
    paths = [str(write(tmp_path, timer_vectors([value] * 3), f"plate{index}.raw"))
             for index, value in enumerate((1e-3, low, high))]
    assert period.main(["plate"] + paths) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["period_change_pct"]) == pytest.approx(0.4, rel=0.05)
