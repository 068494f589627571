#!/usr/bin/env python3
"""Hand figures of the two-node tree under a saturated ramp, for tests/ramp.test.

R1 = 1 kohm to n:1 (C1 = 10 fF), R2 = 2 kohm on to u1:A (C2 = 20 fF wire and
5 fF pin). Moments are exact fractions, the rest runs in 50-digit mpmath
straight from the paper's equations 36 to 39.
"""
from fractions import Fraction as F

import mpmath as mp

mp.mp.dps = 50

r1, c1 = F(1000), F(10, 10**15)
r2, c2 = F(2000), F(25, 10**15)


def moments():
    """Path tracing on the two-node chain: m_k(i) = -sum R * (C below * m_k-1)."""
    m = {"n1": [F(1)], "far": [F(1)]}
    for _ in range(3):
        below_r2 = c2 * m["far"][-1]
        below_r1 = c1 * m["n1"][-1] + below_r2
        near = -r1 * below_r1
        far = near - r2 * below_r2
        m["n1"].append(near)
        m["far"].append(far)
    return m["far"]


def stable_two_pole(m0, m1, m2, m3):
    m0, m1, m2, m3 = (mp.mpf(x.numerator) / x.denominator for x in (m0, m1, m2, m3))
    p1 = -m2 / m3
    p2 = p1 * abs((m0 / m1 - m1 / m2) / (m1 / m2 - m2 / m3))
    k1 = p1**2 * (m0 + m1 * p2) / (p1 - p2)
    k2 = -(p2**2) * (m0 + m1 * p1) / (p1 - p2)
    return p1, p2, k1, k2


def response(t, tt, p1, p2, k1, k2):
    a1, a2 = k1 / p1**2, k2 / p2**2
    if t <= tt:
        return (t - (a1 + a2) + a1 * mp.e ** (-p1 * t) + a2 * mp.e ** (-p2 * t)) / tt
    return (tt - a1 * mp.e ** (-p1 * t) * (mp.e ** (p1 * tt) - 1)
            - a2 * mp.e ** (-p2 * t) * (mp.e ** (p2 * tt) - 1)) / tt


def root(alpha, tt, poles):
    low, high = mp.mpf(0), tt + 100 / poles[0]
    for _ in range(400):
        middle = (low + high) / 2
        if response(middle, tt, *poles) < alpha:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def explicit(alpha, tt, poles):
    p1, p2, k1, k2 = poles
    a1, a2 = k1 / p1**2, k2 / p2**2
    if response(tt, tt, *poles) >= alpha:
        region = "ramp"
        t0 = alpha * tt + a1 + a2
        a = a1 * mp.e ** (-p1 * t0)
        t1 = t0 + mp.lambertw(-p1 * a, 0).real / p1
    else:
        region = "settle"
        t1 = mp.log(k1 * (mp.e ** (p1 * tt) - 1) / ((1 - alpha) * p1**2 * tt)) / p1
    step = mp.diff(lambda t: response(t, tt, *poles), t1)
    tnr = t1 - (response(t1, tt, *poles) - alpha) / step
    return region, t1, tnr


def p1_form_root(alpha, tt, poles):
    """Root of the first line of equation 36 with p1 in its second exponential."""
    p1, p2, k1, k2 = poles
    a1, a2 = k1 / p1**2, k2 / p2**2

    def early(t):
        return (t - (a1 + a2) + a1 * mp.e ** (-p1 * t) + a2 * mp.e ** (-p1 * t)) / tt

    low, high = mp.mpf(0), tt + 100 / p1
    for _ in range(400):
        middle = (low + high) / 2
        if early(middle) < alpha:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def flipped_tnr(alpha, tt, poles, t1):
    """One Newton step with the sign of the slope's second term turned over."""
    p1, p2, k1, k2 = poles
    slope = (k1 / p1 * (mp.e ** (-p1 * (t1 - tt)) - mp.e ** (-p1 * t1))
             - k2 / p2 * (mp.e ** (-p2 * (t1 - tt)) - mp.e ** (-p2 * t1))) / tt
    return t1 - (response(t1, tt, *poles) - alpha) / slope


def main():
    m = moments()
    poles = stable_two_pole(*m)
    elmore = -mp.mpf(m[1].numerator) / m[1].denominator
    for factor in (F(1, 5), F(2), F(12)):
        tt = elmore * mp.mpf(factor.numerator) / factor.denominator
        for alpha in (mp.mpf("0.1"), mp.mpf("0.5"), mp.mpf("0.9")):
            region, t1, tnr = explicit(alpha, tt, poles)
            crossing = root(alpha, tt, poles)
            print(f"{mp.nstr(factor, 3)} {mp.nstr(alpha, 2)} {region}"
                  f" t1 {mp.nstr(t1, 17)} tnr {mp.nstr(tnr, 17)} root {mp.nstr(crossing, 17)}")
            if region == "ramp":
                print(f"  p1 form {mp.nstr(p1_form_root(alpha, tt, poles), 17)}")
            else:
                print(f"  flipped slope {mp.nstr(flipped_tnr(alpha, tt, poles, t1), 17)}")


if __name__ == "__main__":
    main()
