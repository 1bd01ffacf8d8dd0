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
     0.20  1.9556  1.9270  1.8988  1.8725  1.8456  1.8213  1.7973  1.7748
     0.30  1.9648  1.9358  1.9073  1.8807  1.8534  1.8289  1.8045  1.7817
     0.40  1.9803  1.9507  1.9216  1.8944  1.8666  1.8415  1.8167  1.7935
     0.50  2.0007  1.9702  1.9402  1.9123  1.8837  1.8580  1.8326  1.8088
     0.60  2.0236  1.9922  1.9612  1.9324  1.9030  1.8765  1.8504  1.8259
     0.70  2.0474  2.0149  1.9829  1.9532  1.9229  1.8956  1.8687  1.8436
     0.80  2.0702  2.0366  2.0037  1.9731  1.9419  1.9139  1.8862  1.8604
     0.90  2.0898  2.0554  2.0215  1.9902  1.9582  1.9295  1.9012  1.8748
     1.00  2.1043  2.0692  2.0347  2.0027  1.9702  1.9411  1.9123  1.8854
     1.10  2.1136  2.0780  2.0431  2.0107  1.9779  1.9484  1.9193  1.8922
     1.20  2.1185  2.0827  2.0476  2.0150  1.9820  1.9523  1.9230  1.8958
     1.30  2.1208  2.0848  2.0496  2.0170  1.9838  1.9541  1.9248  1.8974
     1.40  2.1217  2.0857  2.0505  2.0178  1.9846  1.9548  1.9254  1.8981
     1.50  2.1220  2.0860  2.0508  2.0181  1.9849  1.9551  1.9257  1.8983
     1.60  2.1224  2.0864  2.0511  2.0184  1.9852  1.9554  1.9260  1.8986
=========  ======  ======  ======  ======  ======  ======  ======  ======

Codes covering the range at tt: 4, 5, 6.

Corner ss_cold.

=========  ======  ======  ======  ======  ======  ======  ======  ======
Vtune (V)  code 0  code 1  code 2  code 3  code 4  code 5  code 6  code 7
=========  ======  ======  ======  ======  ======  ======  ======  ======
     0.20  1.9330  1.9007  1.8700  1.8406  1.8127  1.7858  1.7600  1.7352
     0.30  1.9516  1.9185  1.8870  1.8568  1.8282  1.8006  1.7742  1.7489
     0.40  1.9742  1.9400  1.9075  1.8764  1.8469  1.8185  1.7914  1.7654
     0.50  1.9982  1.9628  1.9292  1.8972  1.8667  1.8375  1.8095  1.7828
     0.60  2.0220  1.9854  1.9507  1.9176  1.8862  1.8561  1.8274  1.7999
     0.70  2.0431  2.0054  1.9697  1.9357  1.9035  1.8726  1.8432  1.8150
     0.80  2.0590  2.0205  1.9840  1.9494  1.9165  1.8850  1.8550  1.8263
     0.90  2.0690  2.0300  1.9930  1.9579  1.9246  1.8928  1.8624  1.8334
     1.00  2.0742  2.0349  1.9977  1.9623  1.9288  1.8968  1.8663  1.8371
     1.10  2.0763  2.0369  1.9996  1.9641  1.9306  1.8984  1.8678  1.8385
     1.20  2.0770  2.0376  2.0002  1.9647  1.9311  1.8990  1.8683  1.8390
     1.30  2.0773  2.0378  2.0004  1.9649  1.9313  1.8991  1.8685  1.8392
     1.40  2.0773  2.0378  2.0005  1.9650  1.9313  1.8992  1.8685  1.8392
     1.50  2.0773  2.0379  2.0005  1.9650  1.9314  1.8992  1.8685  1.8392
     1.60  2.0774  2.0379  2.0005  1.9650  1.9314  1.8992  1.8686  1.8392
=========  ======  ======  ======  ======  ======  ======  ======  ======

Codes covering the range at ss_cold: 3, 4.

Corner ss_hot.

=========  ======  ======  ======  ======  ======  ======  ======  ======
Vtune (V)  code 0  code 1  code 2  code 3  code 4  code 5  code 6  code 7
=========  ======  ======  ======  ======  ======  ======  ======  ======
     0.20  1.9153  1.8842  1.8544  1.8260  1.7986  1.7725  1.7474  1.7233
     0.30  1.9280  1.8963  1.8659  1.8370  1.8092  1.7827  1.7571  1.7327
     0.40  1.9459  1.9134  1.8822  1.8526  1.8241  1.7970  1.7709  1.7459
     0.50  1.9668  1.9333  1.9013  1.8708  1.8415  1.8136  1.7868  1.7612
     0.60  1.9888  1.9543  1.9212  1.8898  1.8597  1.8311  1.8035  1.7772
     0.70  2.0100  1.9743  1.9403  1.9081  1.8771  1.8477  1.8195  1.7925
     0.80  2.0283  1.9917  1.9569  1.9238  1.8921  1.8621  1.8332  1.8057
     0.90  2.0422  2.0050  1.9694  1.9358  1.9036  1.8730  1.8436  1.8157
     1.00  2.0515  2.0138  1.9778  1.9438  1.9112  1.8803  1.8506  1.8223
     1.10  2.0570  2.0190  1.9828  1.9485  1.9156  1.8845  1.8547  1.8262
     1.20  2.0598  2.0217  1.9853  1.9509  1.9179  1.8867  1.8568  1.8282
     1.30  2.0611  2.0229  1.9865  1.9520  1.9190  1.8877  1.8577  1.8292
     1.40  2.0616  2.0234  1.9869  1.9525  1.9194  1.8881  1.8581  1.8295
     1.50  2.0619  2.0236  1.9872  1.9527  1.9196  1.8883  1.8583  1.8297
     1.60  2.0621  2.0238  1.9873  1.9528  1.9198  1.8885  1.8584  1.8298
=========  ======  ======  ======  ======  ======  ======  ======  ======

Codes covering the range at ss_hot: 2, 3.

Corner ff_hot.

=========  ======  ======  ======  ======  ======  ======  ======  ======
Vtune (V)  code 0  code 1  code 2  code 3  code 4  code 5  code 6  code 7
=========  ======  ======  ======  ======  ======  ======  ======  ======
     0.20  1.9853  1.9598  1.9339  1.9103  1.8845  1.8626  1.8401  1.8196
     0.30  1.9893  1.9637  1.9376  1.9139  1.8880  1.8659  1.8433  1.8227
     0.40  1.9965  1.9707  1.9444  1.9204  1.8942  1.8719  1.8492  1.8284
     0.50  2.0087  1.9824  1.9556  1.9312  1.9047  1.8820  1.8589  1.8378
     0.60  2.0262  1.9992  1.9718  1.9469  1.9197  1.8965  1.8729  1.8513
     0.70  2.0477  2.0199  1.9917  1.9660  1.9381  1.9143  1.8901  1.8679
     0.80  2.0711  2.0424  2.0133  1.9868  1.9580  1.9336  1.9086  1.8859
     0.90  2.0944  2.0648  2.0348  2.0075  1.9778  1.9527  1.9270  1.9036
     1.00  2.1157  2.0853  2.0544  2.0264  1.9959  1.9701  1.9438  1.9198
     1.10  2.1333  2.1021  2.0705  2.0418  2.0107  1.9843  1.9575  1.9330
     1.20  2.1459  2.1142  2.0821  2.0530  2.0214  1.9946  1.9674  1.9426
     1.30  2.1541  2.1221  2.0896  2.0602  2.0283  2.0012  1.9738  1.9487
     1.40  2.1589  2.1266  2.0940  2.0644  2.0323  2.0051  1.9774  1.9523
     1.50  2.1620  2.1296  2.0969  2.0671  2.0349  2.0076  1.9799  1.9546
     1.60  2.1652  2.1327  2.0998  2.0700  2.0376  2.0102  1.9824  1.9570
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
      1e+04   -51.4   -80.1   -104.3        -90.0    -52.5      -57.9
   3.16e+04   -72.2   -90.1   -119.3       -100.0    -76.0      -74.8
      1e+05   -92.0  -100.1   -134.3       -110.0    -98.4      -94.3
   3.16e+05  -107.8  -110.1   -149.3       -120.0   -116.7     -114.2
      1e+06  -119.1  -120.1   -164.3       -130.0   -130.0     -133.8
   3.16e+06  -129.3  -130.1   -179.3       -140.0   -141.1     -151.1
      1e+07  -139.4  -140.1   -194.3       -150.0   -151.6     -163.7
===========  ======  ======  =======  ===========  =======  =========

Corner ss_cold.

===========  ======  ======  =======  ===========  =======  =========
Offset (Hz)   total   cycle  flicker  loop_filter  pushing  gate_bias
===========  ======  ======  =======  ===========  =======  =========
      1e+04   -54.0   -82.7   -104.8        -88.3    -57.0      -57.0
   3.16e+04   -73.4   -92.7   -119.8        -98.3    -80.6      -74.4
      1e+05   -92.9  -102.7   -134.8       -108.3   -103.2      -94.0
   3.16e+05  -109.3  -112.7   -149.8       -118.3   -121.5     -114.0
      1e+06  -121.1  -122.7   -164.8       -128.3   -134.7     -133.6
   3.16e+06  -131.4  -132.7   -179.8       -138.3   -145.9     -151.4
      1e+07  -141.4  -142.7   -194.8       -148.3   -156.3     -164.3
===========  ======  ======  =======  ===========  =======  =========

Corner ss_hot.

===========  ======  ======  =======  ===========  =======  =========
Offset (Hz)   total   cycle  flicker  loop_filter  pushing  gate_bias
===========  ======  ======  =======  ===========  =======  =========
      1e+04   -55.3   -80.8   -102.2        -87.9    -61.3      -56.5
   3.16e+04   -73.7   -90.8   -117.2        -97.9    -84.6      -74.1
      1e+05   -92.7  -100.8   -132.2       -107.9   -106.0      -93.8
   3.16e+05  -108.3  -110.8   -147.2       -117.9   -122.5     -113.7
      1e+06  -119.7  -120.8   -162.2       -127.9   -134.8     -133.4
   3.16e+06  -129.9  -130.8   -177.2       -137.9   -145.6     -150.8
      1e+07  -139.9  -140.8   -192.2       -147.9   -155.8     -163.5
===========  ======  ======  =======  ===========  =======  =========
