import numpy as np
import pytest

from besig import BesigError
from besig.bench import bilinear

INDEX_1 = [0.1, 0.3, 0.7]
INDEX_2 = [0.01, 0.05, 0.2, 0.4]
VALUES = np.array([[1.0, 2.0, 4.0, 8.0],
                   [3.0, 5.0, 9.0, 17.0],
                   [6.0, 11.0, 20.0, 40.0]])


@pytest.mark.parametrize("x, y, expected", [
    # u = 1/2 between 1 and 3, v = 1/3 between 2 and 4: (2 + 5)/3 + (4 + 9)/6
    (0.2, 0.1, 4.5),
    # last interval of both axes, u = v = 3/4: 9/16 + 3*20/16 + 3*17/16 + 9*40/16
    (0.6, 0.35, 30.0),
    (0.3, 0.2, 9.0),
    (0.1, 0.01, 1.0),
    (0.7, 0.4, 40.0),
    (0.7, 0.05, 11.0),
])
def test_bilinear_by_hand(x, y, expected):
    assert bilinear(x, y, INDEX_1, INDEX_2, VALUES) == pytest.approx(expected, rel=1e-12)


def test_bilinear_vector():
    values = np.stack([VALUES, 10 * VALUES - 1, -VALUES], axis=-1)
    got = bilinear(0.2, 0.1, INDEX_1, INDEX_2, values)
    assert got.shape == (3,)
    assert got == pytest.approx([4.5, 44.0, -4.5], rel=1e-12)
    got = bilinear(0.6, 0.35, INDEX_1, INDEX_2, values)
    assert got == pytest.approx([30.0, 299.0, -30.0], rel=1e-12)


@pytest.mark.parametrize("values", [VALUES.T, VALUES[:, :3], VALUES[0]])
def test_bilinear_wrong_shape(values):
    with pytest.raises(BesigError, match="does not fit an index of 3 x 4"):
        bilinear(0.2, 0.1, INDEX_1, INDEX_2, values)
