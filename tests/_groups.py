"""Connected groups for the tests: one union-find over n items and a pairwise test."""
from __future__ import annotations


def groups(n: int, joined) -> list[int]:
    """The group of each of the items 0..n-1 (a root index), where items i and j with
    joined(i, j) true are in one group, and so is everything joined to either."""
    parent = list(range(n))

    def find(i):
        while parent[i] != i:
            parent[i] = parent[parent[i]]
            i = parent[i]
        return i
    for i in range(n):
        for j in range(i + 1, n):
            if joined(i, j):
                parent[find(i)] = find(j)
    return [find(i) for i in range(n)]
