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
     0.20  1.9018  1.8751  1.8486  1.8240  1.7985  1.7758  1.7530  1.7318
     0.30  1.9035  1.8766  1.8501  1.8254  1.7999  1.7771  1.7543  1.7331
     0.40  1.9057  1.8788  1.8522  1.8275  1.8019  1.7790  1.7561  1.7348
     0.50  1.9095  1.8824  1.8557  1.8308  1.8051  1.7820  1.7591  1.7377
     0.60  1.9163  1.8889  1.8619  1.8368  1.8108  1.7876  1.7645  1.7429
     0.70  1.9275  1.8997  1.8723  1.8468  1.8204  1.7968  1.7733  1.7514
     0.80  1.9430  1.9145  1.8865  1.8604  1.8335  1.8095  1.7855  1.7632
     0.90  1.9612  1.9320  1.9032  1.8765  1.8489  1.8243  1.7998  1.7769
     1.00  1.9809  1.9509  1.9213  1.8938  1.8655  1.8403  1.8152  1.7918
     1.10  2.0013  1.9704  1.9400  1.9118  1.8827  1.8568  1.8310  1.8071
     1.20  2.0215  1.9897  1.9584  1.9295  1.8996  1.8731  1.8467  1.8221
     1.30  2.0401  2.0075  1.9754  1.9457  1.9152  1.8880  1.8610  1.8359
     1.40  2.0551  2.0218  1.9891  1.9588  1.9277  1.9000  1.8725  1.8470
     1.50  2.0656  2.0318  1.9986  1.9679  1.9364  1.9084  1.8805  1.8547
     1.60  2.0721  2.0380  2.0045  1.9736  1.9418  1.9135  1.8855  1.8595
=========  ======  ======  ======  ======  ======  ======  ======  ======

Codes covering the range at tt: 2, 3, 4.

Corner ss_cold.

=========  ======  ======  ======  ======  ======  ======  ======  ======
Vtune (V)  code 0  code 1  code 2  code 3  code 4  code 5  code 6  code 7
=========  ======  ======  ======  ======  ======  ======  ======  ======
     0.20  1.8683  1.8388  1.8105  1.7835  1.7573  1.7325  1.7085  1.6855
     0.30  1.8712  1.8416  1.8131  1.7860  1.7597  1.7348  1.7107  1.6877
     0.40  1.8771  1.8473  1.8185  1.7912  1.7647  1.7396  1.7153  1.6921
     0.50  1.8881  1.8578  1.8286  1.8009  1.7739  1.7485  1.7238  1.7003
     0.60  1.9036  1.8726  1.8427  1.8144  1.7869  1.7609  1.7357  1.7118
     0.70  1.9217  1.8899  1.8592  1.8302  1.8020  1.7754  1.7497  1.7252
     0.80  1.9413  1.9085  1.8770  1.8472  1.8182  1.7910  1.7646  1.7395
     0.90  1.9616  1.9278  1.8954  1.8647  1.8350  1.8070  1.7800  1.7543
     1.00  1.9817  1.9470  1.9136  1.8821  1.8517  1.8229  1.7952  1.7689
     1.10  2.0002  1.9645  1.9303  1.8980  1.8668  1.8374  1.8091  1.7822
     1.20  2.0144  1.9780  1.9432  1.9103  1.8785  1.8486  1.8198  1.7924
     1.30  2.0238  1.9869  1.9516  1.9183  1.8862  1.8559  1.8268  1.7991
     1.40  2.0289  1.9918  1.9562  1.9227  1.8904  1.8599  1.8306  1.8028
     1.50  2.0311  1.9939  1.9582  1.9246  1.8922  1.8617  1.8323  1.8044
     1.60  2.0319  1.9946  1.9589  1.9252  1.8928  1.8622  1.8328  1.8049
=========  ======  ======  ======  ======  ======  ======  ======  ======

Codes covering the range at ss_cold: 0, 1, 2, 3.

Corner ss_hot.

=========  ======  ======  ======  ======  ======  ======  ======  ======
Vtune (V)  code 0  code 1  code 2  code 3  code 4  code 5  code 6  code 7
=========  ======  ======  ======  ======  ======  ======  ======  ======
     0.20  1.8574  1.8285  1.8007  1.7743  1.7485  1.7242  1.7005  1.6780
     0.30  1.8601  1.8312  1.8032  1.7767  1.7508  1.7264  1.7027  1.6801
     0.40  1.8646  1.8355  1.8073  1.7806  1.7546  1.7300  1.7062  1.6834
     0.50  1.8719  1.8424  1.8140  1.7870  1.7607  1.7359  1.7118  1.6889
     0.60  1.8830  1.8530  1.8241  1.7967  1.7700  1.7448  1.7204  1.6971
     0.70  1.8977  1.8671  1.8376  1.8096  1.7824  1.7567  1.7318  1.7081
     0.80  1.9149  1.8835  1.8533  1.8246  1.7968  1.7705  1.7450  1.7208
     0.90  1.9335  1.9012  1.8702  1.8408  1.8123  1.7853  1.7593  1.7345
     1.00  1.9524  1.9193  1.8874  1.8572  1.8280  1.8004  1.7737  1.7484
     1.10  1.9705  1.9364  1.9037  1.8728  1.8429  1.8147  1.7874  1.7615
     1.20  1.9862  1.9514  1.9180  1.8864  1.8559  1.8271  1.7993  1.7729
     1.30  1.9983  1.9628  1.9289  1.8968  1.8658  1.8366  1.8084  1.7816
     1.40  2.0065  1.9706  1.9363  1.9039  1.8725  1.8430  1.8145  1.7875
     1.50  2.0114  1.9753  1.9408  1.9081  1.8766  1.8469  1.8183  1.7911
     1.60  2.0140  1.9778  1.9431  1.9104  1.8787  1.8490  1.8202  1.7930
=========  ======  ======  ======  ======  ======  ======  ======  ======

Codes covering the range at ss_hot: 0, 1, 2.

Corner ff_hot.

=========  ======  ======  ======  ======  ======  ======  ======  ======
Vtune (V)  code 0  code 1  code 2  code 3  code 4  code 5  code 6  code 7
=========  ======  ======  ======  ======  ======  ======  ======  ======
     0.20  1.9346  1.9107  1.8863  1.8640  1.8395  1.8188  1.7976  1.7782
     0.30  1.9358  1.9119  1.8874  1.8651  1.8406  1.8199  1.7986  1.7791
     0.40  1.9372  1.9133  1.8887  1.8664  1.8419  1.8211  1.7997  1.7802
     0.50  1.9391  1.9151  1.8905  1.8681  1.8435  1.8226  1.8012  1.7817
     0.60  1.9418  1.9177  1.8930  1.8705  1.8458  1.8249  1.8034  1.7838
     0.70  1.9462  1.9219  1.8971  1.8745  1.8496  1.8286  1.8070  1.7873
     0.80  1.9536  1.9291  1.9040  1.8811  1.8560  1.8348  1.8130  1.7931
     0.90  1.9652  1.9402  1.9147  1.8915  1.8660  1.8444  1.8223  1.8021
     1.00  1.9809  1.9553  1.9292  1.9056  1.8795  1.8575  1.8349  1.8144
     1.10  1.9995  1.9733  1.9465  1.9222  1.8955  1.8730  1.8499  1.8288
     1.20  2.0198  1.9928  1.9653  1.9403  1.9129  1.8898  1.8661  1.8445
     1.30  2.0408  2.0130  1.9847  1.9590  1.9308  1.9071  1.8828  1.8607
     1.40  2.0615  2.0329  2.0038  1.9774  1.9485  1.9241  1.8992  1.8765
     1.50  2.0804  2.0511  2.0212  1.9942  1.9646  1.9396  1.9141  1.8910
     1.60  2.0960  2.0661  2.0356  2.0080  1.9778  1.9524  1.9264  1.9028
=========  ======  ======  ======  ======  ======  ======  ======  ======

Codes covering the range at ff_hot: 3, 4, 5, 6.

2. Phase noise against offset
=============================

The model's phase noise in dBc/Hz, with its four terms, is listed for each
corner of the phase-noise row in the following tables.

Corner tt.

===========  ======  ======  ========  ===========  =======
Offset (Hz)   total    tank  tail_2f0  loop_filter  pushing
===========  ======  ======  ========  ===========  =======
      1e+04   -52.1   -84.5     -86.5        -87.8    -52.1
   3.16e+04   -75.5   -94.5     -96.5        -97.8    -75.6
      1e+05   -96.3  -104.5    -106.5       -107.8    -98.0
   3.16e+05  -110.1  -114.5    -116.5       -117.8   -116.3
      1e+06  -120.7  -124.5    -126.5       -127.8   -129.6
   3.16e+06  -130.8  -134.5    -136.5       -137.8   -140.8
      1e+07  -140.8  -144.5    -146.5       -147.8   -151.2
===========  ======  ======  ========  ===========  =======

Corner ss_cold.

===========  ======  ======  ========  ===========  =======
Offset (Hz)   total    tank  tail_2f0  loop_filter  pushing
===========  ======  ======  ========  ===========  =======
      1e+04   -54.8   -85.5     -88.1        -89.0    -54.8
   3.16e+04   -78.2   -95.5     -98.1        -99.0    -78.4
      1e+05   -98.7  -105.5    -108.1       -109.0   -101.0
   3.16e+05  -111.7  -115.5    -118.1       -119.0   -119.3
      1e+06  -122.1  -125.5    -128.1       -129.0   -132.5
   3.16e+06  -132.2  -135.5    -138.1       -139.0   -143.7
      1e+07  -142.2  -145.5    -148.1       -149.0   -154.1
===========  ======  ======  ========  ===========  =======

Corner ss_hot.

===========  ======  ======  ========  ===========  =======
Offset (Hz)   total    tank  tail_2f0  loop_filter  pushing
===========  ======  ======  ========  ===========  =======
      1e+04   -59.4   -83.2     -90.2        -87.4    -59.5
   3.16e+04   -82.2   -93.2    -100.2        -97.4    -82.7
      1e+05   -99.4  -103.2    -110.2       -107.4   -104.2
   3.16e+05  -110.8  -113.2    -120.2       -117.4   -120.6
      1e+06  -121.0  -123.2    -130.2       -127.4   -132.9
   3.16e+06  -131.0  -133.2    -140.2       -137.4   -143.7
      1e+07  -141.0  -143.2    -150.2       -147.4   -154.0
===========  ======  ======  ========  ===========  =======
