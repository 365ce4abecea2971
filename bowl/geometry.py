"""Rectangles in integer nanometres, and the distances that spacing rules use."""

import math
from dataclasses import dataclass


@dataclass(frozen=True)
class Rect:
    x0: int
    y0: int
    x1: int
    y1: int

    def __post_init__(self):
        if self.x1 <= self.x0 or self.y1 <= self.y0:
            raise ValueError(f"empty rectangle {self}")

    @staticmethod
    def centred(x, y, width, height):
        return Rect(x - width // 2, y - height // 2, x + width - width // 2, y + height - height // 2)

    @property
    def width(self):
        return self.x1 - self.x0

    @property
    def height(self):
        return self.y1 - self.y0

    @property
    def area(self):
        return self.width * self.height

    @property
    def centre(self):
        return ((self.x0 + self.x1) // 2, (self.y0 + self.y1) // 2)

    def grown(self, dx, dy=None):
        dy = dx if dy is None else dy
        return Rect(self.x0 - dx, self.y0 - dy, self.x1 + dx, self.y1 + dy)

    def moved(self, dx, dy):
        return Rect(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)

    def contains(self, other):
        return self.x0 <= other.x0 and self.y0 <= other.y0 and other.x1 <= self.x1 and other.y1 <= self.y1

    def overlaps(self, other):
        return self.x0 < other.x1 and other.x0 < self.x1 and self.y0 < other.y1 and other.y0 < self.y1

    def distance(self, other):
        """Euclidean gap; 0 where the two touch or overlap."""
        dx = max(0, other.x0 - self.x1, self.x0 - other.x1)
        dy = max(0, other.y0 - self.y1, self.y0 - other.y1)
        return math.hypot(dx, dy)

    def union(self, other):
        return Rect(min(self.x0, other.x0), min(self.y0, other.y0), max(self.x1, other.x1), max(self.y1, other.y1))

    def microns(self):
        return tuple(value / 1000 for value in (self.x0, self.y0, self.x1, self.y1))


@dataclass(frozen=True)
class Shape:
    layer: str
    rect: Rect
    net: str = ""


def merged_area(rects):
    """Area of a union of rectangles, by coordinate compression."""
    rects = list(rects)
    if not rects:
        return 0
    xs = sorted({value for rect in rects for value in (rect.x0, rect.x1)})
    ys = sorted({value for rect in rects for value in (rect.y0, rect.y1)})
    total = 0
    for left, right in zip(xs, xs[1:]):
        for bottom, top in zip(ys, ys[1:]):
            cell = Rect(left, bottom, right, top)
            if any(rect.contains(cell) for rect in rects):
                total += cell.area
    return total


def groups(rects):
    """Sets of rectangles that touch or overlap, as lists."""
    rects = list(rects)
    parent = list(range(len(rects)))

    def root(index):
        while parent[index] != index:
            parent[index] = parent[parent[index]]
            index = parent[index]
        return index

    for first in range(len(rects)):
        for second in range(first + 1, len(rects)):
            if rects[first].distance(rects[second]) == 0:
                parent[root(first)] = root(second)
    found = {}
    for index, rect in enumerate(rects):
        found.setdefault(root(index), []).append(rect)
    return list(found.values())
