.. ===========================================================================
.. model_records.rst  model records, written by whelm/records.py
.. ===========================================================================

===================
WHELM model records
===================

These tables are written by ``python3 -m whelm.records build/signoff/whelm``
from the model bench of that sign-off run. Every figure comes from the
model, with its inputs from block simulations at the same corner.

1. Tuning curves
================

The model's frequency in GHz at every band code against Vtune is listed for
each corner in the following tables. Codes that cover 1.87 to 1.92 GHz over
0.2 to 1.6 V are named below each table.

Corner tt.

=========  ======  ======  ======  ======  ======  ======  ======  ======
Vtune (V)  code 0  code 1  code 2  code 3  code 4  code 5  code 6  code 7
=========  ======  ======  ======  ======  ======  ======  ======  ======
     0.20  1.9558  1.9272  1.8990  1.8727  1.8458  1.8215  1.7975  1.7749
     0.30  1.9651  1.9361  1.9075  1.8809  1.8537  1.8291  1.8047  1.7819
     0.40  1.9806  1.9510  1.9218  1.8946  1.8668  1.8418  1.8169  1.7937
     0.50  2.0011  1.9706  1.9406  1.9126  1.8841  1.8583  1.8329  1.8091
     0.60  2.0242  1.9927  1.9617  1.9329  1.9035  1.8770  1.8508  1.8264
     0.70  2.0481  2.0156  1.9836  1.9538  1.9235  1.8962  1.8693  1.8441
     0.80  2.0711  2.0375  2.0045  1.9739  1.9427  1.9146  1.8869  1.8611
     0.90  2.0909  2.0563  2.0225  1.9911  1.9591  1.9304  1.9020  1.8756
     1.00  2.1054  2.0702  2.0357  2.0037  1.9711  1.9419  1.9131  1.8862
     1.10  2.1147  2.0790  2.0441  2.0117  1.9788  1.9492  1.9201  1.8930
     1.20  2.1197  2.0838  2.0486  2.0160  1.9829  1.9532  1.9239  1.8966
     1.30  2.1219  2.0859  2.0507  2.0180  1.9848  1.9550  1.9256  1.8982
     1.40  2.1228  2.0868  2.0515  2.0188  1.9855  1.9557  1.9263  1.8989
     1.50  2.1232  2.0871  2.0518  2.0191  1.9858  1.9560  1.9266  1.8992
     1.60  2.1235  2.0875  2.0521  2.0194  1.9861  1.9562  1.9268  1.8994
=========  ======  ======  ======  ======  ======  ======  ======  ======

Codes covering the range at tt: 4, 5, 6.

Corner ss_cold.

=========  ======  ======  ======  ======  ======  ======  ======  ======
Vtune (V)  code 0  code 1  code 2  code 3  code 4  code 5  code 6  code 7
=========  ======  ======  ======  ======  ======  ======  ======  ======
     0.20  1.9325  1.9003  1.8696  1.8402  1.8123  1.7854  1.7596  1.7349
     0.30  1.9512  1.9181  1.8866  1.8565  1.8279  1.8003  1.7739  1.7486
     0.40  1.9740  1.9398  1.9072  1.8762  1.8467  1.8183  1.7912  1.7652
     0.50  1.9981  1.9627  1.9291  1.8970  1.8666  1.8374  1.8094  1.7827
     0.60  2.0220  1.9854  1.9507  1.9176  1.8862  1.8561  1.8274  1.7999
     0.70  2.0432  2.0055  1.9698  1.9358  1.9036  1.8727  1.8432  1.8150
     0.80  2.0592  2.0207  1.9842  1.9495  1.9166  1.8851  1.8551  1.8264
     0.90  2.0692  2.0301  1.9932  1.9580  1.9247  1.8929  1.8625  1.8335
     1.00  2.0744  2.0350  1.9978  1.9624  1.9289  1.8969  1.8664  1.8371
     1.10  2.0765  2.0370  1.9997  1.9642  1.9306  1.8985  1.8679  1.8386
     1.20  2.0771  2.0377  2.0003  1.9648  1.9312  1.8991  1.8684  1.8391
     1.30  2.0774  2.0379  2.0005  1.9650  1.9314  1.8992  1.8686  1.8393
     1.40  2.0774  2.0379  2.0006  1.9651  1.9314  1.8993  1.8686  1.8393
     1.50  2.0775  2.0380  2.0006  1.9651  1.9315  1.8993  1.8686  1.8393
     1.60  2.0775  2.0380  2.0006  1.9651  1.9315  1.8993  1.8686  1.8393
=========  ======  ======  ======  ======  ======  ======  ======  ======

Codes covering the range at ss_cold: 2, 3, 4.

Corner ss_hot.

=========  ======  ======  ======  ======  ======  ======  ======  ======
Vtune (V)  code 0  code 1  code 2  code 3  code 4  code 5  code 6  code 7
=========  ======  ======  ======  ======  ======  ======  ======  ======
     0.20  1.9148  1.8837  1.8539  1.8255  1.7982  1.7721  1.7470  1.7229
     0.30  1.9274  1.8958  1.8654  1.8366  1.8087  1.7822  1.7567  1.7323
     0.40  1.9454  1.9129  1.8818  1.8522  1.8237  1.7966  1.7705  1.7455
     0.50  1.9664  1.9330  1.9009  1.8705  1.8412  1.8133  1.7865  1.7609
     0.60  1.9885  1.9540  1.9209  1.8896  1.8594  1.8308  1.8033  1.7770
     0.70  2.0098  1.9742  1.9402  1.9079  1.8769  1.8476  1.8193  1.7924
     0.80  2.0281  1.9916  1.9568  1.9237  1.8920  1.8620  1.8331  1.8056
     0.90  2.0421  2.0049  1.9694  1.9357  1.9035  1.8729  1.8436  1.8156
     1.00  2.0515  2.0138  1.9778  1.9438  1.9111  1.8802  1.8506  1.8223
     1.10  2.0570  2.0190  1.9827  1.9485  1.9156  1.8845  1.8546  1.8262
     1.20  2.0598  2.0216  1.9853  1.9509  1.9179  1.8867  1.8567  1.8282
     1.30  2.0611  2.0229  1.9864  1.9520  1.9190  1.8877  1.8577  1.8291
     1.40  2.0616  2.0234  1.9869  1.9524  1.9194  1.8881  1.8581  1.8295
     1.50  2.0619  2.0236  1.9871  1.9526  1.9196  1.8883  1.8583  1.8297
     1.60  2.0621  2.0238  1.9873  1.9528  1.9198  1.8885  1.8584  1.8298
=========  ======  ======  ======  ======  ======  ======  ======  ======

Codes covering the range at ss_hot: 2, 3.

Corner ff_hot.

=========  ======  ======  ======  ======  ======  ======  ======  ======
Vtune (V)  code 0  code 1  code 2  code 3  code 4  code 5  code 6  code 7
=========  ======  ======  ======  ======  ======  ======  ======  ======
     0.20  1.9860  1.9605  1.9346  1.9109  1.8851  1.8631  1.8407  1.8201
     0.30  1.9900  1.9644  1.9383  1.9145  1.8886  1.8665  1.8439  1.8233
     0.40  1.9973  1.9714  1.9451  1.9210  1.8949  1.8726  1.8498  1.8289
     0.50  2.0094  1.9831  1.9563  1.9319  1.9053  1.8827  1.8595  1.8384
     0.60  2.0270  2.0000  1.9726  1.9476  1.9204  1.8972  1.8736  1.8520
     0.70  2.0487  2.0209  1.9927  1.9669  1.9389  1.9151  1.8909  1.8687
     0.80  2.0724  2.0436  2.0145  1.9880  1.9591  1.9346  1.9096  1.8868
     0.90  2.0959  2.0663  2.0362  2.0088  1.9791  1.9539  1.9282  1.9048
     1.00  2.1175  2.0869  2.0560  2.0279  1.9974  1.9715  1.9451  1.9211
     1.10  2.1351  2.1038  2.0722  2.0435  2.0123  1.9858  1.9589  1.9344
     1.20  2.1479  2.1161  2.0839  2.0547  2.0230  1.9962  1.9689  1.9440
     1.30  2.1561  2.1239  2.0914  2.0619  2.0299  2.0028  1.9753  1.9502
     1.40  2.1608  2.1284  2.0957  2.0661  2.0339  2.0066  1.9789  1.9537
     1.50  2.1642  2.1317  2.0988  2.0690  2.0367  2.0094  1.9816  1.9563
     1.60  2.1676  2.1349  2.1019  2.0720  2.0396  2.0121  1.9842  1.9588
=========  ======  ======  ======  ======  ======  ======  ======  ======

Codes covering the range at ff_hot: 5, 6, 7.

2. Phase noise against offset
=============================

The model's phase noise in dBc/Hz, with its terms, is listed for each
corner of the phase-noise row in the following tables.

Corner tt.

===========  ======  ======  =======  ===========  =======  =========
Offset (Hz)   total   cycle  flicker  loop_filter  pushing  gate_bias
===========  ======  ======  =======  ===========  =======  =========
      1e+04   -51.5   -80.1   -104.3        -89.9    -52.6      -57.9
   3.16e+04   -72.3   -90.1   -119.3        -99.9    -76.1      -74.8
      1e+05   -92.1  -100.1   -134.3       -109.9    -98.6      -94.3
   3.16e+05  -107.8  -110.1   -149.3       -119.9   -116.9     -114.2
      1e+06  -119.2  -120.1   -164.3       -129.9   -130.2     -133.8
   3.16e+06  -129.4  -130.1   -179.3       -139.9   -141.3     -151.1
      1e+07  -139.4  -140.1   -194.3       -149.9   -151.7     -163.6
===========  ======  ======  =======  ===========  =======  =========

Corner ss_cold.

===========  ======  ======  =======  ===========  =======  =========
Offset (Hz)   total   cycle  flicker  loop_filter  pushing  gate_bias
===========  ======  ======  =======  ===========  =======  =========
      1e+04   -54.1   -82.7   -104.9        -88.2    -57.4      -56.9
   3.16e+04   -73.5   -92.7   -119.9        -98.2    -81.0      -74.4
      1e+05   -92.9  -102.7   -134.9       -108.2   -103.6      -94.0
   3.16e+05  -109.4  -112.7   -149.9       -118.2   -121.9     -113.9
      1e+06  -121.2  -122.7   -164.9       -128.2   -135.1     -133.6
   3.16e+06  -131.5  -132.7   -179.9       -138.2   -146.3     -151.3
      1e+07  -141.5  -142.7   -194.9       -148.2   -156.7     -164.2
===========  ======  ======  =======  ===========  =======  =========

Corner ss_hot.

===========  ======  ======  =======  ===========  =======  =========
Offset (Hz)   total   cycle  flicker  loop_filter  pushing  gate_bias
===========  ======  ======  =======  ===========  =======  =========
      1e+04   -55.3   -80.9   -102.0        -87.8    -61.6      -56.5
   3.16e+04   -73.7   -90.9   -117.0        -97.8    -84.8      -74.2
      1e+05   -92.7  -100.9   -132.0       -107.8   -106.3      -93.8
   3.16e+05  -108.4  -110.9   -147.0       -117.8   -122.7     -113.8
      1e+06  -119.7  -120.9   -162.0       -127.8   -135.0     -133.4
   3.16e+06  -129.9  -130.9   -177.0       -137.8   -145.8     -150.8
      1e+07  -139.9  -140.9   -192.0       -147.8   -156.1     -163.4
===========  ======  ======  =======  ===========  =======  =========
