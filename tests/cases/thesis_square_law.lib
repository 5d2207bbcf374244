* Square-law NMOS card for the behavioural thesis op-amps
* No tox, so the device has no capacitance, and lambda is left at zero.
.model nsquare nmos level=1 vto=0.7 kp=100u
