import numpy as np
import pytest

from kitrap.errors import SolverError
from kitrap.sparse import Pattern


def _random_system(size, seed):
    rng = np.random.default_rng(seed)
    matrix = np.zeros((size, size))
    for row in range(size):
        matrix[row, row] = 4.0 + rng.random()
        for col in rng.choice(size, 2, replace=False):
            if col != row:
                matrix[row, col] = rng.random() - 0.5
                matrix[col, row] = rng.random() - 0.5
    return matrix


def _values(pattern, matrix):
    values = np.zeros(pattern.count)
    for row, col in zip(*np.nonzero(matrix)):
        values[pattern.slot(row, col)] = matrix[row, col]
    return values


def test_batch_members_each_get_their_own_solution():
    matrix = _random_system(40, 1)
    pattern = Pattern(40, *np.nonzero(matrix))
    members = [matrix, matrix * 2.0 + np.diag(np.arange(40.0))]
    right = np.random.default_rng(2).random((2, 40))
    values = np.array([_values(pattern, member) for member in members])
    solution = pattern.solve(values, right)
    for member, expected in enumerate(members):
        assert np.allclose(expected @ solution[member], right[member], atol=1e-12)
    assert not np.allclose(solution[0], solution[1])


def test_a_zero_pivot_is_solved_again_with_row_exchanges():
    # the static order meets a zero on the diagonal of the first member only
    matrix = np.array([[0.0, 1.0, 0.0], [1.0, 0.0, 2.0], [0.0, 2.0, 3.0]])
    pattern = Pattern(3, [0, 0, 1, 1, 1, 2, 2, 2], [0, 1, 0, 1, 2, 1, 2, 0])
    easy = matrix + np.eye(3) * 5.0
    right = np.array([[1.0, 2.0, 3.0], [1.0, 2.0, 3.0]])
    solution = pattern.solve(np.array([_values(pattern, matrix), _values(pattern, easy)]), right)
    assert np.allclose(matrix @ solution[0], right[0])
    assert np.allclose(easy @ solution[1], right[1])


def test_a_singular_matrix_gives_nan():
    pattern = Pattern(2, [0, 0, 1, 1], [0, 1, 0, 1])
    values = np.zeros((1, pattern.count))
    values[0, pattern.slot(0, 0)] = values[0, pattern.slot(0, 1)] = 1.0
    values[0, pattern.slot(1, 0)] = values[0, pattern.slot(1, 1)] = 1.0
    assert np.all(np.isnan(pattern.solve(values, np.ones((1, 2)))))


def test_fill_of_a_chain_stays_on_its_band():
    size = 1000
    rows = list(range(size)) + list(range(size - 1)) + list(range(1, size))
    cols = list(range(size)) + list(range(1, size)) + list(range(size - 1))
    assert Pattern(size, rows, cols).count == len(rows)


@pytest.mark.parametrize("rows, cols", [([0, 3], [0, 0]), ([0, -1], [0, 0]), ([0, 1], [0])])
def test_entries_outside_the_unknowns_fail(rows, cols):
    with pytest.raises(SolverError, match="outside its 3 unknowns"):
        Pattern(3, rows, cols)


def test_an_entry_outside_the_pattern_fails():
    pattern = Pattern(3, [0, 1, 2], [0, 1, 2])
    with pytest.raises(SolverError, match=r"entry \(0, 2\) is not in the sparse pattern"):
        pattern.slot(0, 2)


def test_values_of_the_wrong_shape_fail():
    pattern = Pattern(3, [0, 1, 2], [0, 1, 2])
    with pytest.raises(SolverError, match="sparse solve given values"):
        pattern.solve(np.ones((1, 4)), np.ones((1, 3)))


def test_growth_of_the_factors_sends_a_member_to_the_pivoting_solve():
    # the row test passes this pivot, and without row exchanges the answer is 2e-5 off
    pattern = Pattern(2, [0, 0, 1, 1], [0, 1, 0, 1])
    matrix = np.array([[1e-12, 1.0], [1.0, 1.0]])
    right = np.array([[1.0, 2.0]])
    solution = pattern.solve(_values(pattern, matrix)[None], right)
    assert np.allclose(solution[0], np.linalg.solve(matrix, right[0]), rtol=1e-12)
