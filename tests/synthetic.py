"""Synthetic doublets with known answers."""
import numpy as np

STEP = 1e-12


def trapezoid(time, start, width, edge, height):
    """A lobe whose half-height width is width, with linear edges of length edge."""
    rise_start = start - edge / 2
    fall_end = start + width + edge / 2
    points = [rise_start, rise_start + edge, fall_end - edge, fall_end]
    return np.interp(time, points, [0, height, height, 0], left=0, right=0)


def doublet(time, start, width=600e-12, gap=40e-12, edge=80e-12, height=0.45,
            negative_width=None, negative_height=None):
    negative_width = width if negative_width is None else negative_width
    negative_height = height if negative_height is None else negative_height
    second = start + width + edge + gap
    return (trapezoid(time, start, width, edge, height)
            - trapezoid(time, second, negative_width, edge, negative_height))


def record(length=20e-9, step=STEP):
    return np.arange(0, length, step)
