.. Written by python3 -m kelmo.mc from the runs of make mc; run make mc again to remake it.

Mismatch in depth
=================

These figures come from 300 mismatch samples of the extracted OTA at tt_27, made by
``signoff sim -j 8 signoff/ota.toml offset cmrr integrator --samples 300 --corner tt_27 --out build/mc`` at commit 46f62146183e. Sigma is the sample standard deviation, and the 3 sigma
bounds are the mean less and plus three sigma. The worst sample is the one with the least value
for CMRR and with the largest magnitude for every other figure.

=========================  ====  ======  =======  ==============  ==============  ============  ===========
Figure                     Unit  Mean    Sigma    Mean - 3 sigma  Mean + 3 sigma  Worst sample  Worst value
=========================  ====  ======  =======  ==============  ==============  ============  ===========
offset.vos_mv              mV    0.5835  2.118    -5.771          6.938           83            6.76
cmrr.cmrr_db               dB    81.52   6.958    60.64           102.4           213           72.38
integrator.step_error_mv   mV    1.295   0.7198   -0.8642         3.455           247           4.121
integrator.residual_mv     mV    0.1159  0.02188  0.05025         0.1815          227           0.1938
integrator.final_error_mv  mV    -10.52  25.52    -87.09          66.05           54            -84.91
=========================  ====  ======  =======  ==============  ==============  ============  ===========

offset.vos_mv is the input offset of a unity-gain follower.
cmrr.cmrr_db is the common-mode rejection at 1 kHz.
integrator.step_error_mv is the worst step error of the integrator.
integrator.residual_mv is the step error left after the gain and constant fit.
integrator.final_error_mv is the error of the settled output after 24 clocks.

.. image:: mc.png
   :alt: Histograms of the 300 samples, with the mean and 3 sigma bounds
