"""Bandgap core equations (3) to (7) and (17)"""
import math

# Numbers in the names are those of "A Sub-1 V Low-Noise Bandgap Voltage Reference" (Sanborn, Ma,
# Ivanov), section II.B, in the port's terms: Q1 and Q2 are npn13G2, Q2 has N times Q1's emitter
# area, R3a = R3b = R3c.

K_OVER_Q_V_PER_K = 8.617333e-5
ZERO_C_K = 273.15


def vt_v(temp_c):
    """The thermal voltage kT/q."""
    return K_OVER_Q_V_PER_K * (temp_c + ZERO_C_K)


def _positive(name, value):
    if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
        raise ValueError(f"{name} must be a positive number, got {value!r}")


def eq3_vref_v(r2_over_r1, vbe1_v, n, temp_c):
    """(3) VREF = (R2/R1) VBE1 + VT ln(N), base currents neglected."""
    _positive("N", n)
    return r2_over_r1 * vbe1_v + vt_v(temp_c) * math.log(n)


def eq3_r2_over_r1_zero_tc(dvbe1_dt_v_per_k, n):
    """R2/R1 that makes the slope of (3) zero: (R2/R1) dVBE1/dT + (k/q) ln(N) = 0."""
    _positive("N", n)
    if not dvbe1_dt_v_per_k < 0:
        raise ValueError(f"dVBE1/dT must be negative, got {dvbe1_dt_v_per_k!r} V/K")
    return -K_OVER_Q_V_PER_K * math.log(n) / dvbe1_dt_v_per_k


def eq4_v1_v(r2_over_r1, vbe1_v, ib1_a, r2_ohm):
    """(4) V1 = (R2/R1 + 1) VBE1 + IB1 R2."""
    return (r2_over_r1 + 1) * vbe1_v + ib1_a * r2_ohm


def eq5_vref_v(v1_v, vbe2_v, ib2_a, r4_ohm):
    """(5) VREF = V1 - VBE2 - IB2 R4."""
    return v1_v - vbe2_v - ib2_a * r4_ohm


def eq6_terms_v(r2_over_r1, vbe1_v, vbe2_v, ib1_a, r2_ohm, ib2_a, r4_ohm, ibc2_a=0.0):
    """(6) term by term: the CTAT term (R2/R1) VBE1, the PTAT term VBE1 - VBE2, the base-current
    term IB1 R2 - IB2 R4, and the port's own term -IBC2 R4 of Q2's forward base-collector current,
    which flows in Q2's base on top of IB2 because R3c holds Q2's collector below its base."""
    return {"ctat": r2_over_r1 * vbe1_v, "ptat": vbe1_v - vbe2_v, "base": ib1_a * r2_ohm - ib2_a * r4_ohm,
            "bc_injection": -ibc2_a * r4_ohm}


def eq6_vref_v(r2_over_r1, vbe1_v, vbe2_v, ib1_a, r2_ohm, ib2_a, r4_ohm, ibc2_a=0.0):
    """(6) VREF = (R2/R1) VBE1 + (VBE1 - VBE2) + (IB1 R2 - IB2 R4), with the injection term."""
    return sum(eq6_terms_v(r2_over_r1, vbe1_v, vbe2_v, ib1_a, r2_ohm, ib2_a, r4_ohm, ibc2_a).values())


def r4_balance_ohm(r2_ohm, ib1_a, ib2_a):
    """R4 = R2 IB1 / IB2, which cancels the base-current term of (6)."""
    _positive("IB2", ib2_a)
    return r2_ohm * ib1_a / ib2_a


def eq7_vddmin_v(vref_v, ib2_a, r4_ohm, vbe2_v, vsat_m0_v):
    """(7) VDDmin = VREF + IB2 R4 + VBE2 + VSAT,M0."""
    return vref_v + ib2_a * r4_ohm + vbe2_v + vsat_m0_v


def eq17_r3_ohm(vref_v, ic2_a):
    """(17) R3 = VREF / IC2: Q2's emitter current sets VREF across R3b."""
    _positive("IC2", ic2_a)
    return vref_v / ic2_a
