* Start state of the monitor bench's XOR run at fast
* Thermal nodes and the signal's filter at their settled values with the divider running and
* the monitor on, from 30 ns with no skew capacitor (MONITOR_START_STATE=1)
.ic v(filtered)=0.8234
+ v(xbufi.xq1.t)=13.3416
+ v(xbufi.xq2.t)=13.3430
+ v(xbufi.xq3.t)=1.6853
+ v(xbufq.xq1.t)=13.3474
+ v(xbufq.xq2.t)=13.3467
+ v(xbufq.xq3.t)=1.6847
+ v(xc2c.xq1.t)=0.2993
+ v(xc2c.xq2.t)=0.3061
+ v(xc2c.xq3.t)=1.5655
+ v(xc2cq.xq1.t)=0.2996
+ v(xc2cq.xq2.t)=0.3062
+ v(xc2cq.xq3.t)=1.5655
+ v(xdivider.x105.t)=0.7663
+ v(xdivider.x124.t)=0.9213
+ v(xdivider.x129.t)=0.9213
+ v(xdivider.x134.t)=5.6209
+ v(xdivider.x137.t)=0.7664
+ v(xdivider.x157.t)=0.9207
+ v(xdivider.x170.t)=0.9207
+ v(xdivider.x178.t)=5.6287
+ v(xdivider.x183.t)=5.6365
+ v(xdivider.x191.t)=5.6324
+ v(xdivider.xdummy_xq1.t)=1.3939
+ v(xdivider.xdummy_xq10.t)=2.9961
+ v(xdivider.xdummy_xq12.t)=1.0412
+ v(xdivider.xdummy_xq13.t)=1.0370
+ v(xdivider.xdummy_xq14.t)=1.0005
+ v(xdivider.xdummy_xq15.t)=1.0011
+ v(xdivider.xdummy_xq16.t)=2.9960
+ v(xdivider.xdummy_xq17.t)=3.0058
+ v(xdivider.xdummy_xq2.t)=1.3781
+ v(xdivider.xdummy_xq3.t)=1.3993
+ v(xdivider.xdummy_xq4.t)=1.3769
+ v(xdivider.xdummy_xq5.t)=1.0523
+ v(xdivider.xdummy_xq6.t)=1.0599
+ v(xdivider.xdummy_xq7.t)=1.0103
+ v(xdivider.xdummy_xq8.t)=1.0114
+ v(xdivider.xdummy_xq9.t)=3.0069
+ v(xdivider.xfeedback_xq1.t)=1.3937
+ v(xdivider.xfeedback_xq10.t)=2.9935
+ v(xdivider.xfeedback_xq12.t)=1.0408
+ v(xdivider.xfeedback_xq13.t)=1.0371
+ v(xdivider.xfeedback_xq14.t)=1.0012
+ v(xdivider.xfeedback_xq15.t)=0.9981
+ v(xdivider.xfeedback_xq16.t)=2.9917
+ v(xdivider.xfeedback_xq17.t)=3.0062
+ v(xdivider.xfeedback_xq2.t)=1.3785
+ v(xdivider.xfeedback_xq3.t)=1.3987
+ v(xdivider.xfeedback_xq4.t)=1.3772
+ v(xdivider.xfeedback_xq5.t)=1.0520
+ v(xdivider.xfeedback_xq6.t)=1.0598
+ v(xdivider.xfeedback_xq7.t)=1.0092
+ v(xdivider.xfeedback_xq8.t)=1.0103
+ v(xdivider.xfeedback_xq9.t)=3.0073
+ v(xdivider.xiqdiv_xq1.t)=1.1358
+ v(xdivider.xiqdiv_xq10.t)=4.0555
+ v(xdivider.xiqdiv_xq11.t)=3.8846
+ v(xdivider.xiqdiv_xq12.t)=3.8847
+ v(xdivider.xiqdiv_xq2.t)=4.0649
+ v(xdivider.xiqdiv_xq3.t)=4.0546
+ v(xdivider.xiqdiv_xq4.t)=3.8715
+ v(xdivider.xiqdiv_xq5.t)=3.8709
+ v(xdivider.xiqdiv_xq9.t)=4.0593
+ v(xfilter.xq1.t)=3.6123
+ v(xfilter.xqtail.t)=0.6330
+ v(xfront.xi.xq1.t)=0.7583
+ v(xfront.xi.xq2.t)=0.8357
+ v(xfront.xi.xq3.t)=0.7578
+ v(xfront.xi.xq4.t)=0.8343
+ v(xfront.xi.xq5.t)=2.4342
+ v(xfront.xi.xq6.t)=2.4360
+ v(xfront.xi.xq7.t)=2.9206
+ v(xfront.xi.xq8.t)=2.9206
+ v(xfront.xi.xqfollowm.t)=0.6795
+ v(xfront.xi.xqfollowp.t)=0.6795
+ v(xfront.xi.xqtail.t)=0.6541
+ v(xfront.xq.xq1.t)=0.8273
+ v(xfront.xq.xq2.t)=0.7587
+ v(xfront.xq.xq3.t)=0.8352
+ v(xfront.xq.xq4.t)=0.7601
+ v(xfront.xq.xq5.t)=2.4349
+ v(xfront.xq.xq6.t)=2.4331
+ v(xfront.xq.xq7.t)=2.9203
+ v(xfront.xq.xq8.t)=2.9205
+ v(xfront.xq.xqfollowm.t)=0.6794
+ v(xfront.xq.xqfollowp.t)=0.6794
+ v(xfront.xq.xqtail.t)=0.6546
+ v(xqbias.t)=1.1990
