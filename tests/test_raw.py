# ============================================================================
# test_raw.py -- ngspice ASCII raw file reader
# ============================================================================

import pytest

from indgrid import raw
from indgrid.spice import SpiceError

REAL = """Title: * w
Date: Tue Dec 22 18:25:12  2026
Plotname: Noise Spectral Density Curves
Flags: real
No. Variables: 2
No. Points: 2
Variables:
\t0\tfrequency\tfrequency grid=3
\t1\tinoise_spectrum\tcurrent-density
Values:
 0\t1.0e+06
\t4.0e-12

 1\t1.0e+07
\t5.0e-12
"""

COMPLEX = """Title: * w
Plotname: AC Analysis
Flags: complex
No. Variables: 2
No. Points: 1
Variables:
\t0\tfrequency\tfrequency grid=3
\t1\tv(out)\tvoltage
Values:
 0\t1.0e+07,0.0e+00
\t3.0e+02,-4.0e+02
"""


def write(tmp_path, text):
    path = tmp_path / "plot.raw"
    path.write_text(text)
    return path


def test_real_plot_is_read(tmp_path):
    plot = raw.read(write(tmp_path, REAL))
    assert plot.name == "Noise Spectral Density Curves"
    assert plot.names() == ["frequency", "inoise_spectrum"]
    assert plot["INOISE_SPECTRUM"] == [4.0e-12, 5.0e-12]


def test_complex_plot_is_read(tmp_path):
    plot = raw.read(write(tmp_path, COMPLEX))
    assert plot["v(out)"] == [complex(300, -400)]
    assert "v(out)" in plot and "v(in)" not in plot


def test_missing_vector_fails(tmp_path):
    with pytest.raises(SpiceError, match="no vector v\\(in\\)"):
        raw.read(write(tmp_path, COMPLEX))["v(in)"]


@pytest.mark.parametrize("old, new, message", [
    ("Variables:\n", "Vars:\n", "no 'Variables:' line"),
    ("No. Points: 2", "No. Points: two", "header lacks"),
    ("No. Points: 2", "No. Points: 3", "words of values"),
    ("\t5.0e-12", "\t5.0x-12", "is not a number"),
    ("\t5.0e-12", "\tnan", "not a finite number"),
    (" 1\t1.0e+07", " 7\t1.0e+07", "numbered"),
    ("\t1\tinoise_spectrum", "\t1\tfrequency", "named twice"),
    ("Values:\n", "Points:\n", "no 'Values:' line"),
])
def test_garbled_file_fails(tmp_path, old, new, message):
    with pytest.raises(SpiceError, match=message):
        raw.read(write(tmp_path, REAL.replace(old, new)))


def test_missing_file_fails(tmp_path):
    with pytest.raises(SpiceError, match="no raw file"):
        raw.read(tmp_path / "none.raw")
