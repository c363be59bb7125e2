Bias blocks ran without a reference
===================================

With en high and ibias absent, bias_ptat started from its own kick and the
OTA's boost drove nbias, so the bias blocks drew current with no reference
at all.

The PTAT kick and the OTA's output release are now taken from the
reference-present signal of enable_control, which rises only when a tail
unit sees current. Without a reference the startup bench gives clk held at
0 V and a supply current of 2.3 uA at typical and 4.9 uA at fast_hot.
