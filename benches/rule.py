"""The logic's calibration rule (the plan (architecture), Logic: Counting, Band search, Gain trim).

The loop bench picks band and pump code with exactly this rule, on counts made from the measured ring
frequencies, so that the RTL later replaces this file and nothing else in the bench. Counts are in
half-counts of fcnt = ck/8 taken on both edges (ck/4 resolution): a window of W reference cycles at
ring frequency f gives floor(f W / (4 fref)) half-counts; the target is N W / 4.
"""
FREF = 50e6
W_COARSE = 16        # first three search bits
W_FINE = 64          # last bit, the neighbour check, and each trim level
TAPS = (0.30, 0.50, 0.70)   # vlo, vmid, vhi as shares of VDD (bias ladder taps)
# code = round(K N / D): K sets g = Icp Kv / N = 800 A Hz/V with Iu = 2 uA at 1.8 V:
# Kv = D 4 fref / (W 0.4 VDD), Icp = code Iu, Iu = 2 uA x VDD / 1.8 V, so
# K = 800 x 0.4 x W x 1.8 V / (4 fref 2 uA) = 92.16, independent of VDD (Iu ~ VDD / R).
K_TRIM = 92
CODE_MIN, CODE_MAX = 8, 63
MARGIN_PCT = 10      # the target count must lie inside the trim counts by 10% of D (integer percent)
MARGIN = MARGIN_PCT / 100
MAX_STEPS = 2        # band steps and retrims before the rule gives up and keeps the last trimmed band
# The rule is the RTL's (rtl/pll_cal.sv), decision for decision: integer comparisons only (a float
# 0.1 x D misjudges the margin's boundary: 0.1 x 30 > 3), round half up, and no band step after the
# last retrim. The logic bench's rule-agreement case runs this function on the RTL's own counts.


def count(f, w):
    return int(f * w / (4 * FREF))


def target(n, w):
    return n * w // 4


def calibrate(n, f_mid, f_trim):
    """f_mid(band) -> ring frequency at vmid; f_trim(band) -> (f at vlo, f at vhi). Band 0 is fastest."""
    log = []
    band = 0
    for bit in (3, 2, 1, 0):
        trial = band | (1 << bit)
        w = W_COARSE if bit > 0 else W_FINE
        c = count(f_mid(trial), w)
        log.append(f"b{trial}:{c}/{target(n, w)}")
        if c >= target(n, w):   # still at or above the target: the band is this slow or slower
            band = trial
    # neighbour check at W = 64: keep whichever of band and band + 1 counts closer to the target
    if band < 15:
        c0 = count(f_mid(band), W_FINE)
        c1 = count(f_mid(band + 1), W_FINE)
        log.append(f"nb{band}:{c0},{band + 1}:{c1}")
        if abs(c1 - target(n, W_FINE)) < abs(c0 - target(n, W_FINE)):
            band += 1
    for step in range(MAX_STEPS + 1):
        f_lo, f_hi = f_trim(band)
        c_lo, c_hi = count(f_lo, W_FINE), count(f_hi, W_FINE)
        d = c_hi - c_lo
        t = target(n, W_FINE)
        log.append(f"trim b{band}:{c_lo}..{c_hi}")
        lo_m, hi_m = 100 * c_lo + MARGIN_PCT * d, 100 * c_hi - MARGIN_PCT * d
        valid = d > 0 and lo_m <= 100 * t <= hi_m
        if valid or step == MAX_STEPS:
            break           # passed, or no step left: keep the last trimmed band
        if d > 0 and 100 * t < lo_m and band < 15:
            band += 1       # too fast even at vlo: one band slower
        elif d > 0 and 100 * t > hi_m and band > 0:
            band -= 1       # too slow even at vhi: one band faster
        else:
            break
    # round half up, integers only: floor((2 K N + D) / (2 D))
    code = min(CODE_MAX, max(CODE_MIN, (2 * K_TRIM * n + d) // (2 * d))) if d > 0 else CODE_MAX
    return {"band": band, "code": code, "d": d, "valid": valid, "log": " ".join(log)}
