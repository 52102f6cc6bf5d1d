# gm/ID interpolation and model ripple

The first gm/ID tables came out almost empty, with rows only near the peak. The branch from the gm/ID peak towards strong inversion was cut at the first point where gm/ID did not fall, and the model's numerical ripple in moderate inversion stops the fall for one or two 2 mV steps. The branch now keeps every point below all earlier ones and drops the rest, so it stays strictly falling for the interpolation.
