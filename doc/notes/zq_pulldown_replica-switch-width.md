# Pull-down replica switch width

The first pull-down replica leg used one NMOS switch of 2.35 um, a quarter of the array's 9.4 um switch. It tracked the array within 0.14% at typical but 0.65% off at slow and 1.5% off at fast (benches/zq_replica_tracking.sp), because a 2.35 um device falls in a narrower model bin than the array's 4.7 um fingers. The replica leg now uses two 4.7 um devices in series and the half leg four, so every switch device has the array's finger width. Tracking is then within 0.16% at typical, 0.25% at slow and 0.35% at fast. The pull-up replica already used the array's 5 um fingers and tracks within 0.01%.
