# Vref DAC: kickback from the slicers

Two 30 um MIM squares (about 3.6 pF) on vref gave 4.5 mV of kick at the typical corner with both slicers clocked at 800 MHz. The slicers' input pairs are 20 um wide at minimum length for a short aperture, so each clock edge moves a large gate charge onto vref. A third square brings the kick to 3.1 mV at typical, 2.3 mV at slow and 4.2 mV at fast, where the edges are sharpest. The ladder itself is too weak to help at 800 MHz (about 24 kohm at the middle tap), so only the capacitor holds vref between edges.
