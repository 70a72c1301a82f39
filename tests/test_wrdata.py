import numpy as np
import pytest

from conftest import CASES
from measure.wrdata import MeasureError, read


def test_reads_complex_vectors():
    vectors = read(CASES / "ac_good.txt")
    assert list(vectors) == ["frequency", "v(out)"]
    assert vectors["v(out)"][1] == pytest.approx(15 - 5j)
    assert np.isrealobj(vectors["frequency"])


@pytest.mark.parametrize("name", ["ac_garbled_field.txt", "ac_garbled_text.txt",
                                  "ac_garbled_order.txt", "ac_garbled_nan.txt",
                                  "no_such_file.txt"])
def test_garbled_or_missing_file_fails(name):
    with pytest.raises(MeasureError):
        read(CASES / name)


def test_a_complex_vector_twice_apart_fails():
    # v(out) as a complex pair, then again after another vector: neither copy may be taken
    with pytest.raises(MeasureError, match="twice"):
        read(CASES / "ac_vector_twice_apart.txt")
