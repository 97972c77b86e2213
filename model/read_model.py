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
)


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
                "range_mv", "offset_sigma_mv")
    bad = [name for name in positive if values[name] <= 0]
    bad += [name for name in ("cell_sigma_ua", "noise_mv") if values[name] < 0]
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
    """Spread of dV from the data cell's current alone; the replica is common to every column."""
    return slew_mv_per_ps(cell_sigma_ua, bitline_ff) * abs(window_ps)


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


def predict(parameters):
    """Every model figure from the block-run parameters."""
    p = checked(parameters)
    window = sensing_window_ps(p["replica_ps"], p["chain_ps"], p["lead_ps"], p["lag_ps"])
    dv = dv_at_sae(p["cell_ua"], p["bitline_ff"], p["replica_ps"], p["chain_ps"], p["lead_ps"], p["lag_ps"])
    spread = dv_sigma(p["cell_sigma_ua"], p["bitline_ff"], window)
    offset = trimmed_offset(p["step_mv"])
    ideal_ps = ideal_replica_ps(p["trip_mv"], p["replica_cells"], p["cell_ua"], p["bitline_ff"])
    return {
        "dv_model_mv": dv,
        "dv_sigma_mv": spread,
        "window_ps": window,
        "trimmed_offset_mv": offset,
        "read_fail_log10": read_fail_log10(dv, spread, offset, p["noise_mv"]),
        "beyond_range_log10": beyond_range_log10(p["range_mv"], p["offset_sigma_mv"]),
        "replica_ideal_ps": ideal_ps,
        "dv_ideal_mv": p["trip_mv"] / p["replica_cells"] + slew_mv_per_ps(p["cell_ua"], p["bitline_ff"])
        * (p["chain_ps"] - p["lead_ps"]),
    }
