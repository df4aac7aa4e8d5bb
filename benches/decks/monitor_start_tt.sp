* Start state of the monitor bench's XOR run at tt
* Thermal nodes and the signal's filter at their settled values with the divider running and
* the monitor on, from 30 ns with no skew capacitor (MONITOR_START_STATE=1)
.ic v(filtered)=0.7927
+ v(xbufi.xq1.t)=11.7485
+ v(xbufi.xq2.t)=11.7575
+ v(xbufi.xq3.t)=1.3380
+ v(xbufq.xq1.t)=11.7634
+ v(xbufq.xq2.t)=11.7718
+ v(xbufq.xq3.t)=1.3369
+ v(xc2c.xq1.t)=0.2379
+ v(xc2c.xq2.t)=0.2445
+ v(xc2c.xq3.t)=1.2930
+ v(xc2cq.xq1.t)=0.2378
+ v(xc2cq.xq2.t)=0.2445
+ v(xc2cq.xq3.t)=1.2930
+ v(xdivider.x105.t)=2.6624
+ v(xdivider.x109.t)=0.4476
+ v(xdivider.x127.t)=0.4476
+ v(xdivider.x146.t)=0.7600
+ v(xdivider.x151.t)=0.7600
+ v(xdivider.x156.t)=2.6519
+ v(xdivider.x163.t)=0.7590
+ v(xdivider.x169.t)=2.6561
+ v(xdivider.x180.t)=0.7590
+ v(xdivider.x189.t)=2.6586
+ v(xdivider.xdummy_xq1.t)=1.1528
+ v(xdivider.xdummy_xq10.t)=2.4289
+ v(xdivider.xdummy_xq12.t)=0.8568
+ v(xdivider.xdummy_xq13.t)=0.8529
+ v(xdivider.xdummy_xq14.t)=0.8187
+ v(xdivider.xdummy_xq15.t)=0.8159
+ v(xdivider.xdummy_xq16.t)=2.4282
+ v(xdivider.xdummy_xq17.t)=2.4379
+ v(xdivider.xdummy_xq2.t)=1.0963
+ v(xdivider.xdummy_xq3.t)=1.1601
+ v(xdivider.xdummy_xq4.t)=1.0946
+ v(xdivider.xdummy_xq5.t)=0.8672
+ v(xdivider.xdummy_xq6.t)=0.8746
+ v(xdivider.xdummy_xq7.t)=0.8277
+ v(xdivider.xdummy_xq8.t)=0.8280
+ v(xdivider.xdummy_xq9.t)=2.4388
+ v(xdivider.xfeedback_xq1.t)=1.1526
+ v(xdivider.xfeedback_xq10.t)=2.4243
+ v(xdivider.xfeedback_xq12.t)=0.8566
+ v(xdivider.xfeedback_xq13.t)=0.8524
+ v(xdivider.xfeedback_xq14.t)=0.8186
+ v(xdivider.xfeedback_xq15.t)=0.8166
+ v(xdivider.xfeedback_xq16.t)=2.4236
+ v(xdivider.xfeedback_xq17.t)=2.4375
+ v(xdivider.xfeedback_xq2.t)=1.0966
+ v(xdivider.xfeedback_xq3.t)=1.1598
+ v(xdivider.xfeedback_xq4.t)=1.0947
+ v(xdivider.xfeedback_xq5.t)=0.8677
+ v(xdivider.xfeedback_xq6.t)=0.8743
+ v(xdivider.xfeedback_xq7.t)=0.8276
+ v(xdivider.xfeedback_xq8.t)=0.8276
+ v(xdivider.xfeedback_xq9.t)=2.4384
+ v(xdivider.xiqdiv_xq1.t)=0.8879
+ v(xdivider.xiqdiv_xq10.t)=3.1071
+ v(xdivider.xiqdiv_xq11.t)=2.7990
+ v(xdivider.xiqdiv_xq12.t)=2.7985
+ v(xdivider.xiqdiv_xq2.t)=3.1235
+ v(xdivider.xiqdiv_xq3.t)=3.1092
+ v(xdivider.xiqdiv_xq4.t)=2.7803
+ v(xdivider.xiqdiv_xq5.t)=2.7813
+ v(xdivider.xiqdiv_xq9.t)=3.1126
+ v(xfilter.xq1.t)=2.8871
+ v(xfilter.xqtail.t)=0.3423
+ v(xfront.xi.xq1.t)=0.6334
+ v(xfront.xi.xq2.t)=0.6918
+ v(xfront.xi.xq3.t)=0.6326
+ v(xfront.xi.xq4.t)=0.6907
+ v(xfront.xi.xq5.t)=1.9434
+ v(xfront.xi.xq6.t)=1.9489
+ v(xfront.xi.xq7.t)=2.4607
+ v(xfront.xi.xq8.t)=2.4603
+ v(xfront.xi.xqfollowm.t)=0.3545
+ v(xfront.xi.xqfollowp.t)=0.3545
+ v(xfront.xi.xqtail.t)=0.4600
+ v(xfront.xq.xq1.t)=0.6911
+ v(xfront.xq.xq2.t)=0.6358
+ v(xfront.xq.xq3.t)=0.6920
+ v(xfront.xq.xq4.t)=0.6356
+ v(xfront.xq.xq5.t)=1.9402
+ v(xfront.xq.xq6.t)=1.9436
+ v(xfront.xq.xq7.t)=2.4606
+ v(xfront.xq.xq8.t)=2.4603
+ v(xfront.xq.xqfollowm.t)=0.3544
+ v(xfront.xq.xqfollowp.t)=0.3544
+ v(xfront.xq.xqtail.t)=0.4608
+ v(xqbias.t)=0.9547
