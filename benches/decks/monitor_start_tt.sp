* Start state of the monitor bench's XOR run at tt
* Thermal nodes and the signal's filter at their settled values with the divider running and
* the monitor on, from 30 ns with no skew capacitor (MONITOR_START_STATE=1)
.ic v(filtered)=0.7927
+ v(xbufi.xq1.t)=11.7238
+ v(xbufi.xq2.t)=11.7303
+ v(xbufi.xq3.t)=1.3393
+ v(xbufq.xq1.t)=11.7385
+ v(xbufq.xq2.t)=11.7445
+ v(xbufq.xq3.t)=1.3382
+ v(xc2c.xq1.t)=0.2384
+ v(xc2c.xq2.t)=0.2450
+ v(xc2c.xq3.t)=1.2930
+ v(xc2cq.xq1.t)=0.2384
+ v(xc2cq.xq2.t)=0.2452
+ v(xc2cq.xq3.t)=1.2929
+ v(xdivider.x105.t)=0.4285
+ v(xdivider.x124.t)=0.7617
+ v(xdivider.x129.t)=0.7617
+ v(xdivider.x134.t)=5.4001
+ v(xdivider.x137.t)=0.4285
+ v(xdivider.x157.t)=0.7607
+ v(xdivider.x170.t)=0.7607
+ v(xdivider.x178.t)=5.4091
+ v(xdivider.x183.t)=5.4160
+ v(xdivider.x191.t)=5.4082
+ v(xdivider.xdummy_xq1.t)=1.1522
+ v(xdivider.xdummy_xq10.t)=2.4247
+ v(xdivider.xdummy_xq12.t)=0.8576
+ v(xdivider.xdummy_xq13.t)=0.8531
+ v(xdivider.xdummy_xq14.t)=0.8201
+ v(xdivider.xdummy_xq15.t)=0.8171
+ v(xdivider.xdummy_xq16.t)=2.4240
+ v(xdivider.xdummy_xq17.t)=2.4344
+ v(xdivider.xdummy_xq2.t)=1.0966
+ v(xdivider.xdummy_xq3.t)=1.1601
+ v(xdivider.xdummy_xq4.t)=1.0947
+ v(xdivider.xdummy_xq5.t)=0.8684
+ v(xdivider.xdummy_xq6.t)=0.8760
+ v(xdivider.xdummy_xq7.t)=0.8285
+ v(xdivider.xdummy_xq8.t)=0.8281
+ v(xdivider.xdummy_xq9.t)=2.4353
+ v(xdivider.xfeedback_xq1.t)=1.1522
+ v(xdivider.xfeedback_xq10.t)=2.4203
+ v(xdivider.xfeedback_xq12.t)=0.8575
+ v(xdivider.xfeedback_xq13.t)=0.8529
+ v(xdivider.xfeedback_xq14.t)=0.8198
+ v(xdivider.xfeedback_xq15.t)=0.8176
+ v(xdivider.xfeedback_xq16.t)=2.4196
+ v(xdivider.xfeedback_xq17.t)=2.4333
+ v(xdivider.xfeedback_xq2.t)=1.0968
+ v(xdivider.xfeedback_xq3.t)=1.1599
+ v(xdivider.xfeedback_xq4.t)=1.0949
+ v(xdivider.xfeedback_xq5.t)=0.8687
+ v(xdivider.xfeedback_xq6.t)=0.8755
+ v(xdivider.xfeedback_xq7.t)=0.8285
+ v(xdivider.xfeedback_xq8.t)=0.8280
+ v(xdivider.xfeedback_xq9.t)=2.4343
+ v(xdivider.xiqdiv_xq1.t)=0.8843
+ v(xdivider.xiqdiv_xq10.t)=3.0889
+ v(xdivider.xiqdiv_xq11.t)=2.7753
+ v(xdivider.xiqdiv_xq12.t)=2.7743
+ v(xdivider.xiqdiv_xq2.t)=3.1047
+ v(xdivider.xiqdiv_xq3.t)=3.0909
+ v(xdivider.xiqdiv_xq4.t)=2.7571
+ v(xdivider.xiqdiv_xq5.t)=2.7575
+ v(xdivider.xiqdiv_xq9.t)=3.0947
+ v(xfilter.xq1.t)=2.8872
+ v(xfilter.xqtail.t)=0.3423
+ v(xfront.xi.xq1.t)=0.6283
+ v(xfront.xi.xq2.t)=0.6935
+ v(xfront.xi.xq3.t)=0.6264
+ v(xfront.xi.xq4.t)=0.6921
+ v(xfront.xi.xq5.t)=1.9436
+ v(xfront.xi.xq6.t)=1.9486
+ v(xfront.xi.xq7.t)=2.4604
+ v(xfront.xi.xq8.t)=2.4602
+ v(xfront.xi.xqfollowm.t)=0.3544
+ v(xfront.xi.xqfollowp.t)=0.3543
+ v(xfront.xi.xqtail.t)=0.4610
+ v(xfront.xq.xq1.t)=0.6927
+ v(xfront.xq.xq2.t)=0.6284
+ v(xfront.xq.xq3.t)=0.6934
+ v(xfront.xq.xq4.t)=0.6305
+ v(xfront.xq.xq5.t)=1.9404
+ v(xfront.xq.xq6.t)=1.9434
+ v(xfront.xq.xq7.t)=2.4605
+ v(xfront.xq.xq8.t)=2.4600
+ v(xfront.xq.xqfollowm.t)=0.3543
+ v(xfront.xq.xqfollowp.t)=0.3543
+ v(xfront.xq.xqtail.t)=0.4618
+ v(xqbias.t)=0.9547
