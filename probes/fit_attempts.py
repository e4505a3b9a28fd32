import sys

import numpy as np
from scipy.optimize import least_squares

from switch_sizer import fit, spice

LOWER = [0, -1.0, 0.0, 0.2, 0.0, 0.3]
UPPER = [1.0, 3.0, 3.0, 2.0, 2.0, 5.0]


def near_minimax(vgs, vsb, g, length, width, temp, start, power=8):
    # residuals to the 8th power stand in for the largest error
    params = start
    chosen = (g > 0) & fit.fitted_range(params, vgs, vsb)
    for _ in range(4):
        def residual(p, chosen=chosen):
            error = np.log(fit.conductance(p, vgs[chosen], vsb[chosen], length, width, temp) / g[chosen])
            return np.sign(error) * np.abs(error) ** (power / 2)
        params = least_squares(residual, params, bounds=(LOWER, UPPER), x_scale="jac").x
        update = (g > 0) & fit.fitted_range(params, vgs, vsb)
        if np.array_equal(update, chosen):
            break
        chosen = update
    return params


def main():
    corner = fit.corners("signoff/amux8.limits.toml")["tt_27"]
    decks = {f"tt_27_{device}": (fit.deck(corner, device), fit.expected_names()) for device in ("nfet", "pfet")}
    results = spice.run(decks, "build/probes/fit_attempts")
    vgs, vsb = (values.ravel() for values in fit.grid())
    print("attempt                               device  near %  strong %  (largest over L and W)")
    for label, below, minimax in (("least squares from VT - 0.5 V", 0.5, False),
                                  ("least squares from VT - 0.2 V", 0.2, False),
                                  ("8th-power residuals from VT - 0.2 V", 0.2, True)):
        fit.FIT_BELOW_VT_V = below
        for device in ("nfet", "pfet"):
            near, strong = [], []
            for k, (length, width) in enumerate(fit.geometries()):
                g = fit.simulated(results[f"tt_27_{device}"], k).ravel()
                params, errors = fit.fit_conductance(vgs, vsb, g, length, width, corner["temp"])
                if minimax:
                    params = near_minimax(vgs, vsb, g, length, width, corner["temp"], params)
                    errors = fit.errors(params, vgs, vsb, g, length, width, corner["temp"])
                near.append(errors["near_error_pct"])
                strong.append(errors["strong_error_pct"])
            print(f"{label:37s} {device}  {max(near):6.1f}  {max(strong):8.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
