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
     0.20  1.9020  1.8753  1.8488  1.8242  1.7987  1.7759  1.7532  1.7320
     0.30  1.9037  1.8768  1.8503  1.8256  1.8001  1.7772  1.7545  1.7332
     0.40  1.9059  1.8790  1.8524  1.8276  1.8020  1.7791  1.7563  1.7350
     0.50  1.9097  1.8826  1.8559  1.8310  1.8052  1.7822  1.7593  1.7378
     0.60  1.9165  1.8891  1.8621  1.8370  1.8110  1.7878  1.7646  1.7430
     0.70  1.9277  1.8999  1.8724  1.8469  1.8206  1.7970  1.7735  1.7516
     0.80  1.9432  1.9147  1.8867  1.8606  1.8337  1.8096  1.7856  1.7633
     0.90  1.9614  1.9322  1.9034  1.8766  1.8491  1.8244  1.7999  1.7771
     1.00  1.9811  1.9511  1.9215  1.8940  1.8657  1.8405  1.8153  1.7919
     1.10  2.0015  1.9706  1.9402  1.9120  1.8829  1.8570  1.8312  1.8072
     1.20  2.0218  1.9900  1.9587  1.9297  1.8999  1.8733  1.8469  1.8223
     1.30  2.0404  2.0077  1.9756  1.9459  1.9154  1.8882  1.8612  1.8361
     1.40  2.0554  2.0221  1.9893  1.9590  1.9279  1.9002  1.8727  1.8472
     1.50  2.0659  2.0321  1.9989  1.9682  1.9366  1.9086  1.8807  1.8549
     1.60  2.0724  2.0383  2.0048  1.9738  1.9420  1.9137  1.8857  1.8597
=========  ======  ======  ======  ======  ======  ======  ======  ======

Codes covering the range at tt: 2, 3, 4.

Corner ss_cold.

=========  ======  ======  ======  ======  ======  ======  ======  ======
Vtune (V)  code 0  code 1  code 2  code 3  code 4  code 5  code 6  code 7
=========  ======  ======  ======  ======  ======  ======  ======  ======
     0.20  1.8689  1.8395  1.8111  1.7841  1.7578  1.7330  1.7090  1.6860
     0.30  1.8718  1.8422  1.8137  1.7866  1.7602  1.7353  1.7112  1.6881
     0.40  1.8777  1.8479  1.8191  1.7918  1.7652  1.7401  1.7158  1.6926
     0.50  1.8887  1.8583  1.8291  1.8013  1.7744  1.7489  1.7242  1.7007
     0.60  1.9042  1.8731  1.8432  1.8149  1.7873  1.7613  1.7362  1.7122
     0.70  1.9224  1.8905  1.8598  1.8307  1.8025  1.7759  1.7501  1.7256
     0.80  1.9420  1.9092  1.8776  1.8478  1.8188  1.7915  1.7651  1.7400
     0.90  1.9624  1.9286  1.8961  1.8654  1.8357  1.8077  1.7806  1.7549
     1.00  1.9826  1.9478  1.9144  1.8829  1.8524  1.8236  1.7959  1.7695
     1.10  2.0011  1.9653  1.9311  1.8988  1.8676  1.8381  1.8098  1.7828
     1.20  2.0154  1.9789  1.9440  1.9111  1.8793  1.8493  1.8205  1.7931
     1.30  2.0247  1.9877  1.9524  1.9191  1.8869  1.8566  1.8274  1.7998
     1.40  2.0298  1.9926  1.9570  1.9235  1.8911  1.8606  1.8313  1.8034
     1.50  2.0320  1.9947  1.9590  1.9254  1.8929  1.8623  1.8329  1.8050
     1.60  2.0327  1.9954  1.9597  1.9260  1.8935  1.8629  1.8334  1.8055
=========  ======  ======  ======  ======  ======  ======  ======  ======

Codes covering the range at ss_cold: 0, 1, 2, 3.

Corner ss_hot.

=========  ======  ======  ======  ======  ======  ======  ======  ======
Vtune (V)  code 0  code 1  code 2  code 3  code 4  code 5  code 6  code 7
=========  ======  ======  ======  ======  ======  ======  ======  ======
     0.20  1.8584  1.8295  1.8016  1.7752  1.7494  1.7250  1.7013  1.6788
     0.30  1.8611  1.8321  1.8041  1.7776  1.7517  1.7272  1.7035  1.6808
     0.40  1.8656  1.8364  1.8082  1.7815  1.7554  1.7308  1.7069  1.6842
     0.50  1.8728  1.8433  1.8148  1.7878  1.7615  1.7366  1.7125  1.6896
     0.60  1.8839  1.8539  1.8249  1.7975  1.7708  1.7455  1.7211  1.6978
     0.70  1.8986  1.8679  1.8384  1.8104  1.7831  1.7574  1.7325  1.7087
     0.80  1.9159  1.8845  1.8542  1.8255  1.7976  1.7713  1.7458  1.7216
     0.90  1.9346  1.9023  1.8712  1.8418  1.8132  1.7862  1.7601  1.7353
     1.00  1.9536  1.9204  1.8885  1.8583  1.8290  1.8013  1.7746  1.7492
     1.10  1.9718  1.9377  1.9049  1.8740  1.8440  1.8157  1.7884  1.7625
     1.20  1.9876  1.9527  1.9192  1.8876  1.8570  1.8282  1.8003  1.7739
     1.30  1.9997  1.9642  1.9302  1.8980  1.8669  1.8377  1.8094  1.7826
     1.40  2.0078  1.9719  1.9375  1.9051  1.8736  1.8441  1.8156  1.7885
     1.50  2.0128  1.9766  1.9420  1.9093  1.8777  1.8480  1.8193  1.7921
     1.60  2.0154  1.9791  1.9444  1.9116  1.8798  1.8500  1.8212  1.7939
=========  ======  ======  ======  ======  ======  ======  ======  ======

Codes covering the range at ss_hot: 0, 1, 2.

Corner ff_hot.

=========  ======  ======  ======  ======  ======  ======  ======  ======
Vtune (V)  code 0  code 1  code 2  code 3  code 4  code 5  code 6  code 7
=========  ======  ======  ======  ======  ======  ======  ======  ======
     0.20  1.9345  1.9106  1.8862  1.8639  1.8395  1.8188  1.7975  1.7781
     0.30  1.9357  1.9118  1.8873  1.8651  1.8405  1.8198  1.7985  1.7791
     0.40  1.9371  1.9132  1.8886  1.8663  1.8418  1.8210  1.7996  1.7802
     0.50  1.9390  1.9150  1.8904  1.8680  1.8434  1.8225  1.8011  1.7816
     0.60  1.9417  1.9176  1.8929  1.8704  1.8457  1.8248  1.8033  1.7838
     0.70  1.9461  1.9218  1.8970  1.8744  1.8495  1.8285  1.8069  1.7872
     0.80  1.9535  1.9290  1.9039  1.8811  1.8559  1.8347  1.8129  1.7930
     0.90  1.9651  1.9401  1.9146  1.8914  1.8659  1.8444  1.8222  1.8021
     1.00  1.9808  1.9552  1.9292  1.9055  1.8794  1.8574  1.8349  1.8143
     1.10  1.9994  1.9732  1.9464  1.9221  1.8954  1.8729  1.8498  1.8287
     1.20  2.0197  1.9927  1.9652  1.9402  1.9128  1.8897  1.8660  1.8444
     1.30  2.0407  2.0129  1.9846  1.9589  1.9308  1.9070  1.8827  1.8606
     1.40  2.0613  2.0328  2.0036  1.9773  1.9484  1.9240  1.8991  1.8764
     1.50  2.0803  2.0510  2.0211  1.9941  1.9645  1.9395  1.9140  1.8909
     1.60  2.0959  2.0660  2.0355  2.0079  1.9777  1.9523  1.9263  1.9027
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
      1e+04   -52.2   -84.5     -86.5        -87.7    -52.2
   3.16e+04   -75.6   -94.5     -96.5        -97.7    -75.7
      1e+05   -96.4  -104.5    -106.5       -107.7    -98.1
   3.16e+05  -110.1  -114.5    -116.5       -117.7   -116.4
      1e+06  -120.7  -124.5    -126.5       -127.7   -129.7
   3.16e+06  -130.8  -134.5    -136.5       -137.7   -140.9
      1e+07  -140.8  -144.5    -146.5       -147.7   -151.3
===========  ======  ======  ========  ===========  =======

Corner ss_cold.

===========  ======  ======  ========  ===========  =======
Offset (Hz)   total    tank  tail_2f0  loop_filter  pushing
===========  ======  ======  ========  ===========  =======
      1e+04   -55.2   -85.5     -88.0        -88.9    -55.2
   3.16e+04   -78.6   -95.5     -98.0        -98.9    -78.8
      1e+05   -98.9  -105.5    -108.0       -108.9   -101.4
   3.16e+05  -111.7  -115.5    -118.0       -118.9   -119.7
      1e+06  -122.1  -125.5    -128.0       -128.9   -132.9
   3.16e+06  -132.1  -135.5    -138.0       -138.9   -144.1
      1e+07  -142.2  -145.5    -148.0       -148.9   -154.5
===========  ======  ======  ========  ===========  =======

Corner ss_hot.

===========  ======  ======  ========  ===========  =======
Offset (Hz)   total    tank  tail_2f0  loop_filter  pushing
===========  ======  ======  ========  ===========  =======
      1e+04   -59.8   -83.2     -90.1        -87.3    -59.9
   3.16e+04   -82.5   -93.2    -100.1        -97.3    -83.1
      1e+05   -99.5  -103.2    -110.1       -107.3   -104.6
   3.16e+05  -110.7  -113.2    -120.1       -117.3   -121.0
      1e+06  -120.9  -123.2    -130.1       -127.3   -133.3
   3.16e+06  -130.9  -133.2    -140.1       -137.3   -144.1
      1e+07  -141.0  -143.2    -150.1       -147.3   -154.4
===========  ======  ======  ========  ===========  =======
