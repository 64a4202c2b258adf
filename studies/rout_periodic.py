#!/usr/bin/env python3
# Periodic steady state of the ideal-switch 2:1 stage
import sys

import numpy


# Solve one interval exactly: dx/dt = A x + c over time t, with the integral of x over it
def step(a, c, t):
    values, vectors = numpy.linalg.eig(a)
    values = values.real
    vectors = vectors.real
    inverse = numpy.linalg.inv(vectors)

    def diagonal(function):
        return vectors @ numpy.diag([function(v) for v in values]) @ inverse

    def once(v):
        return numpy.expm1(v * t) / v if abs(v * t) > 1e-9 else t

    def twice(v):
        return (numpy.expm1(v * t) / v - t) / v if abs(v * t) > 1e-9 else t * t / 2

    growth = diagonal(lambda v: numpy.exp(v * t))
    first = diagonal(once)
    second = diagonal(twice)
    return growth, first @ c, first, second @ c


# Give mean VOUT over one period at a load current
# Nodes are TOP, BOT and VOUT, with a small capacitance on TOP to keep the system regular.
def mean_vout(cfly, cout, r, fclk, tdead, load, vbb=1.0, ctop=1e-16):
    r1, r2, r3, r4 = r
    capacitance = numpy.array([[cfly + ctop, -cfly, 0], [-cfly, cfly, 0], [0, 0, cout]])
    inverse = numpy.linalg.inv(capacitance)

    def phase(number):
        g = numpy.zeros((3, 3))
        b = numpy.zeros(3)

        def conductor(a, z, value):
            g[a, a] += value
            if z is not None:
                g[z, z] += value
                g[a, z] -= value
                g[z, a] -= value

        if number == 1:
            conductor(0, None, 1 / r1)
            b[0] += vbb / r1
            conductor(1, 2, 1 / r2)
        elif number == 2:
            conductor(0, 2, 1 / r3)
            conductor(1, None, 1 / r4)
        b[2] -= load
        return -inverse @ g, inverse @ b

    half = 0.5 / fclk
    intervals = [(phase(1), half - tdead), (phase(0), tdead), (phase(2), half - tdead), (phase(0), tdead)]
    pieces = [step(a, c, length) for (a, c), length in intervals if length > 0]

    # Find the state that one period maps onto itself
    matrix = numpy.eye(3)
    offset = numpy.zeros(3)
    for growth, shift, _, _ in pieces:
        matrix = growth @ matrix
        offset = growth @ offset + shift
    state = numpy.linalg.solve(numpy.eye(3) - matrix, offset)

    # Integrate VOUT over each interval in closed form
    area = 0.0
    for growth, shift, first, second in pieces:
        area += (first @ state + second)[2]
        state = growth @ state + shift
    return area * fclk


def main(arguments):
    if len(arguments) != 8:
        sys.exit("usage: rout_periodic.py CFLY COUT R1 R2 R3 R4 FCLK TDEAD (SI units)")
    try:
        cfly, cout, r1, r2, r3, r4, fclk, tdead = (float(a) for a in arguments)
    except ValueError as error:
        sys.exit(f"error: {error}")
    if min(cfly, cout, r1, r2, r3, r4, fclk) <= 0 or not 0 <= tdead < 0.5 / fclk:
        sys.exit("error: every value must be above zero, and TDEAD below half a period")

    # Difference two small loads, as the rout bench does with its load step
    r = (r1, r2, r3, r4)
    load = 1e-9
    exact = (mean_vout(cfly, cout, r, fclk, tdead, 0.0) - mean_vout(cfly, cout, r, fclk, tdead, load)) / load
    slow = (1 / (4 * fclk)) * (1 / cfly - 1 / (cfly + cout))
    fast = sum(r) / (4 * (0.5 - fclk * tdead))
    print(f"exact_kohm = {exact / 1e3:.5g}")
    print(f"slow_kohm = {slow / 1e3:.5g}")
    print(f"fast_kohm = {fast / 1e3:.5g}")
    print(f"sum_kohm = {(slow + fast) / 1e3:.5g}")
    print(f"root_sum_square_kohm = {numpy.hypot(slow, fast) / 1e3:.5g}")


if __name__ == "__main__":
    main(sys.argv[1:])
