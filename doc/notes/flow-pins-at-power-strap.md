# Flow: pins within spacing of a power strap's vias

With the offset trim and its 47 new ports the die grew from 286.6 to 315.5 um square, and detailed routing stopped at 16 violations from its seventh iteration on. Each was a met3 spacing violation between a pin on the right edge and VSS, at x = 314.26 to 314.28 um and every 5.44 um in y. The platform's met4 straps fall at 13.57 um plus multiples of 27.14 um from the core's corner, which put the twelfth strap at 313.49 um, 0.7 um inside the core's right edge at 314.18 um. Its via stacks to the met1 rails leave met3 pads out to 314.29 um, while the placed pins, with the platform's 1 um core margin, reach in from the die edge at 315.46 um to 314.26 um. The pins sit on the rails' rows, so 16 of them met a via pad.

The flow now sets `CORE_MARGIN = 3` (`flow/config.mk`), so a pin ends about 1.8 um outside the core and no strap at the core's edge can reach it. The run that met this was stopped after more than 15 iterations, still at 16 violations. The result of the run with the margin is in Slice logic, Physical flow.
