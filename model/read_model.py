"""Gemsift read model"""

import math

import numpy as np
from scipy import stats

# names of the block-run parameters, in the units their names say
PARAMETERS = (
    "replica_cells",
    "cell_ua",
    "cell_sigma_ua",
    "bitline_ff",
    "trip_mv",
    "replica_ps",
    "lead_ps",
    "chain_ps",
    "lag_ps",
    "noise_mv",
    "step_mv",
    "range_mv",
    "offset_sigma_mv",
    "die_window_sigma_ps",
    "clk_rwl_ps",
    "resolution_ps",
    "output_ps",
)

# cells of a die, and the floor that its smallest differential must clear
DIE_CELLS = 256
FLOOR_MV = 40.0


class ModelError(ValueError):
    pass


def checked(parameters):
    """Block-run parameters as floats; a missing, garbled or unphysical one raises."""
    missing = [name for name in PARAMETERS if name not in parameters]
    if missing:
        raise ModelError(f"parameters missing: {', '.join(missing)}")
    values = {}
    for name in PARAMETERS:
        raw = parameters[name]
        if isinstance(raw, bool):
            raise ModelError(f"{name} is not a number: {raw!r}")
        try:
            value = float(raw)
        except (TypeError, ValueError):
            raise ModelError(f"{name} is not a number: {raw!r}") from None
        if not math.isfinite(value):
            raise ModelError(f"{name} is not finite: {raw!r}")
        values[name] = value
    positive = ("replica_cells", "cell_ua", "bitline_ff", "trip_mv", "replica_ps", "chain_ps", "step_mv",
                "range_mv", "offset_sigma_mv", "clk_rwl_ps", "resolution_ps", "output_ps")
    bad = [name for name in positive if values[name] <= 0]
    bad += [name for name in ("cell_sigma_ua", "noise_mv", "die_window_sigma_ps") if values[name] < 0]
    if bad:
        raise ModelError(f"out of range: {', '.join(f'{name} = {values[name]}' for name in bad)}")
    return values


def slew_mv_per_ps(cell_ua, bitline_ff):
    """Bitline slew I/C; 1 uA into 1 fF is 1 mV/ps."""
    return cell_ua / bitline_ff


def discharge_ps(bitline_ff, swing_mv, cell_ua):
    """t = C_BL dV / I."""
    return bitline_ff * swing_mv / cell_ua


def ideal_replica_ps(trip_mv, replica_cells, cell_ua, bitline_ff):
    """Replica fall to the trip with k cells of constant current on a data bitline's load."""
    return discharge_ps(bitline_ff, trip_mv / replica_cells, cell_ua)


def sensing_window_ps(replica_ps, chain_ps, lead_ps, lag_ps):
    """Time the data cell discharges its bitline before SAE."""
    return replica_ps + chain_ps - lead_ps - lag_ps


def dv_at_sae(cell_ua, bitline_ff, replica_ps, chain_ps, lead_ps, lag_ps):
    """dV = (I_cell / C_BL) (t_replica + t_chain - t_lead - t_lag), in mV.

    With an ideal replica, t_replica = C_BL dV_trip / (k I_cell), and with a step on both word
    lines t_lag = 0, which gives dV_trip / k + (I_cell / C_BL) (t_chain - t_lead).
    """
    return slew_mv_per_ps(cell_ua, bitline_ff) * sensing_window_ps(replica_ps, chain_ps, lead_ps, lag_ps)


def dv_sigma(cell_sigma_ua, bitline_ff, window_ps):
    """Spread of dV from the data cell's current alone."""
    return slew_mv_per_ps(cell_sigma_ua, bitline_ff) * abs(window_ps)


def dv_die_sigma(die_window_sigma_ps, cell_ua, bitline_ff):
    """Spread of dV common to every column of a die, from the spread of its sensing window over
    the row path, replica and SAE chain."""
    return slew_mv_per_ps(cell_ua, bitline_ff) * die_window_sigma_ps


def die_below_floor_log10(dv_mv, cell_sigma_mv, die_sigma_mv, floor_mv=FLOOR_MV, cells=DIE_CELLS):
    """log10 of the share of dies whose smallest differential falls below the floor.

    A die draws its term D once, and each of its cells adds its own, so
    P = E_D[1 - (1 - p(D))^cells] with p(D) = P(dV + D + cell term < floor).
    """
    if cells < 1:
        raise ModelError("a die needs at least one cell")
    if cell_sigma_mv <= 0 and die_sigma_mv <= 0:
        raise ModelError("a share of dies needs some spread of dV")

    def log_any_below(die_term):
        if cell_sigma_mv <= 0:
            return np.where(dv_mv + die_term < floor_mv, 0.0, -np.inf)
        log_p = stats.norm.logcdf((floor_mv - dv_mv - die_term) / cell_sigma_mv)
        p = np.maximum(np.exp(log_p), 1e-12)
        # 1 - (1 - p)^n, which is n p while p is small
        exact = np.log(-np.expm1(cells * np.log1p(-np.minimum(p, 1.0 - 1e-16))))
        return np.where(log_p < math.log(1e-12), math.log(cells) + log_p, exact)

    if die_sigma_mv <= 0:
        return float(log_any_below(np.array(0.0)) / np.log(10.0))
    # integrate over D from -12 to +12 sigma, in logs because the share can be far below 1e-300
    z = np.linspace(-12.0, 12.0, 4801)
    log_terms = stats.norm.logpdf(z) + log_any_below(z * die_sigma_mv)
    weights = np.full(z.size, z[1] - z[0])
    weights[[0, -1]] *= 0.5
    return float((np.logaddexp.reduce(log_terms + np.log(weights))) / np.log(10.0))


def trimmed_offset(step_mv):
    """A search that ends within half a step leaves at most half a step."""
    return 0.5 * step_mv


def read_fail_log10(dv_mv, dv_sigma_mv, offset_mv, noise_mv):
    """log10 of P(dV + noise < offset) for a Gaussian dV and noise."""
    spread = math.hypot(dv_sigma_mv, noise_mv)
    if spread <= 0:
        raise ModelError("a failure rate needs some spread of dV or noise")
    return float(stats.norm.logcdf((offset_mv - dv_mv) / spread) / np.log(10.0))


def beyond_range_log10(range_mv, offset_sigma_mv):
    """log10 of the share of untrimmed offsets beyond the trim range on either side."""
    return float((np.log(2.0) + stats.norm.logsf(range_mv / offset_sigma_mv)) / np.log(10.0))


def slowest_split(firings):
    """(resolution, output) in ps of the firing whose SAE-to-DOUT time is longest, from dicts
    with resolution_ps and output_ps."""
    if not firings:
        raise ModelError("no firing to take the output path from")
    totals = []
    for firing in firings:
        try:
            resolution = float(firing["resolution_ps"])
            output = float(firing["output_ps"])
        except (KeyError, TypeError, ValueError):
            raise ModelError(f"firing without its times: {firing!r}") from None
        if not (math.isfinite(resolution) and math.isfinite(output)) or resolution <= 0 or output <= 0:
            raise ModelError(f"firing times out of range: {firing!r}")
        totals.append((resolution + output, resolution, output))
    _, resolution, output = max(totals)
    return resolution, output


def read_time_ns(clk_rwl_ps, replica_ps, chain_ps, resolution_ps, output_ps):
    """CLK to DOUT: registers, control and the RWL driver, the replica's fall to its trip, the
    SAE chain, the amplifier's resolution and the output latch and driver."""
    return 1e-3 * (clk_rwl_ps + replica_ps + chain_ps + resolution_ps + output_ps)


def predict(parameters):
    """Every model figure from the block-run parameters."""
    p = checked(parameters)
    window = sensing_window_ps(p["replica_ps"], p["chain_ps"], p["lead_ps"], p["lag_ps"])
    dv = dv_at_sae(p["cell_ua"], p["bitline_ff"], p["replica_ps"], p["chain_ps"], p["lead_ps"], p["lag_ps"])
    spread = dv_sigma(p["cell_sigma_ua"], p["bitline_ff"], window)
    die = dv_die_sigma(p["die_window_sigma_ps"], p["cell_ua"], p["bitline_ff"])
    total = math.hypot(spread, die)
    offset = trimmed_offset(p["step_mv"])
    ideal_ps = ideal_replica_ps(p["trip_mv"], p["replica_cells"], p["cell_ua"], p["bitline_ff"])
    return {
        "dv_model_mv": dv,
        "dv_sigma_mv": spread,
        "dv_die_sigma_mv": die,
        "dv_total_sigma_mv": total,
        "window_ps": window,
        "trimmed_offset_mv": offset,
        "die_below_floor_log10": die_below_floor_log10(dv, spread, die),
        "read_fail_log10": read_fail_log10(dv, total, offset, p["noise_mv"]),
        "read_fail_cell_log10": read_fail_log10(dv, spread, offset, p["noise_mv"]),
        "beyond_range_log10": beyond_range_log10(p["range_mv"], p["offset_sigma_mv"]),
        "replica_ideal_ps": ideal_ps,
        "read_model_ns": read_time_ns(p["clk_rwl_ps"], p["replica_ps"], p["chain_ps"], p["resolution_ps"],
                                      p["output_ps"]),
        "dv_ideal_mv": p["trip_mv"] / p["replica_cells"] + slew_mv_per_ps(p["cell_ua"], p["bitline_ff"])
        * (p["chain_ps"] - p["lead_ps"]),
    }
