FREF = 50e6
W_COARSE = 16        # first three search bits
W_FINE = 64          # last bit, the neighbour check, and each trim level
TAPS = (0.30, 0.50, 0.70)   # vlo, vmid, vhi: shares of VDD
# K = 800 x 0.4 W 1.8 V / (4 fref 2 uA) = 92.16, VDD-free
K_TRIM = 92
CODE_MIN, CODE_MAX = 8, 63
MARGIN_PCT = 10      # target inside by 10% of D
MARGIN = MARGIN_PCT / 100
MAX_STEPS = 2        # steps before keeping the last band
# the RTL's rule: integers only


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
        if c >= target(n, w):   # at or above target: this slow
            band = trial
    # neighbour check at W = 64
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
            break           # passed, or no step left
        if d > 0 and 100 * t < lo_m and band < 15:
            band += 1       # too fast even at vlo: one band slower
        elif d > 0 and 100 * t > hi_m and band > 0:
            band -= 1       # too slow even at vhi: one band faster
        else:
            break
    # round half up: floor((2 K N + D) / (2 D))
    code = min(CODE_MAX, max(CODE_MIN, (2 * K_TRIM * n + d) // (2 * d))) if d > 0 else CODE_MAX
    return {"band": band, "code": code, "d": d, "valid": valid, "log": " ".join(log)}
