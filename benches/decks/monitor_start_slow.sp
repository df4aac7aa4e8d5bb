* Start state of the monitor bench's XOR run at slow
* Thermal nodes and the signal's filter at their settled values with the divider running and
* the monitor on, from 30 ns with no skew capacitor (MONITOR_START_STATE=1)
.ic v(filtered)=0.7800
+ v(xbufi.xq1.t)=10.3160
+ v(xbufi.xq2.t)=10.3273
+ v(xbufi.xq3.t)=1.0651
+ v(xbufq.xq1.t)=10.3335
+ v(xbufq.xq2.t)=10.3563
+ v(xbufq.xq3.t)=1.0634
+ v(xc2c.xq1.t)=0.1713
+ v(xc2c.xq2.t)=0.1771
+ v(xc2c.xq3.t)=1.1057
+ v(xc2cq.xq1.t)=0.1714
+ v(xc2cq.xq2.t)=0.1771
+ v(xc2cq.xq3.t)=1.1057
+ v(xdivider.x105.t)=2.4023
+ v(xdivider.x109.t)=0.2704
+ v(xdivider.x127.t)=0.2704
+ v(xdivider.x146.t)=0.6731
+ v(xdivider.x151.t)=0.6731
+ v(xdivider.x156.t)=2.3913
+ v(xdivider.x163.t)=0.6714
+ v(xdivider.x169.t)=2.3968
+ v(xdivider.x180.t)=0.6714
+ v(xdivider.x189.t)=2.3973
+ v(xdivider.xdummy_xq1.t)=0.9475
+ v(xdivider.xdummy_xq10.t)=1.9488
+ v(xdivider.xdummy_xq12.t)=0.6682
+ v(xdivider.xdummy_xq13.t)=0.6645
+ v(xdivider.xdummy_xq14.t)=0.6306
+ v(xdivider.xdummy_xq15.t)=0.6282
+ v(xdivider.xdummy_xq16.t)=1.9480
+ v(xdivider.xdummy_xq17.t)=1.9600
+ v(xdivider.xdummy_xq2.t)=0.8914
+ v(xdivider.xdummy_xq3.t)=0.9563
+ v(xdivider.xdummy_xq4.t)=0.8881
+ v(xdivider.xdummy_xq5.t)=0.6786
+ v(xdivider.xdummy_xq6.t)=0.6853
+ v(xdivider.xdummy_xq7.t)=0.6396
+ v(xdivider.xdummy_xq8.t)=0.6389
+ v(xdivider.xdummy_xq9.t)=1.9609
+ v(xdivider.xfeedback_xq1.t)=0.9465
+ v(xdivider.xfeedback_xq10.t)=1.9425
+ v(xdivider.xfeedback_xq12.t)=0.6679
+ v(xdivider.xfeedback_xq13.t)=0.6646
+ v(xdivider.xfeedback_xq14.t)=0.6306
+ v(xdivider.xfeedback_xq15.t)=0.6282
+ v(xdivider.xfeedback_xq16.t)=1.9417
+ v(xdivider.xfeedback_xq17.t)=1.9578
+ v(xdivider.xfeedback_xq2.t)=0.8922
+ v(xdivider.xfeedback_xq3.t)=0.9547
+ v(xdivider.xfeedback_xq4.t)=0.8892
+ v(xdivider.xfeedback_xq5.t)=0.6784
+ v(xdivider.xfeedback_xq6.t)=0.6851
+ v(xdivider.xfeedback_xq7.t)=0.6394
+ v(xdivider.xfeedback_xq8.t)=0.6391
+ v(xdivider.xfeedback_xq9.t)=1.9587
+ v(xdivider.xiqdiv_xq1.t)=0.6340
+ v(xdivider.xiqdiv_xq10.t)=2.3184
+ v(xdivider.xiqdiv_xq11.t)=1.7775
+ v(xdivider.xiqdiv_xq12.t)=1.7770
+ v(xdivider.xiqdiv_xq2.t)=2.3409
+ v(xdivider.xiqdiv_xq3.t)=2.3218
+ v(xdivider.xiqdiv_xq4.t)=1.7540
+ v(xdivider.xiqdiv_xq5.t)=1.7553
+ v(xdivider.xiqdiv_xq9.t)=2.3257
+ v(xfilter.xq1.t)=2.1776
+ v(xfilter.xqtail.t)=0.1092
+ v(xfront.xi.xq1.t)=0.5203
+ v(xfront.xi.xq2.t)=0.5594
+ v(xfront.xi.xq3.t)=0.5193
+ v(xfront.xi.xq4.t)=0.5579
+ v(xfront.xi.xq5.t)=1.4669
+ v(xfront.xi.xq6.t)=1.4750
+ v(xfront.xi.xq7.t)=1.9856
+ v(xfront.xi.xq8.t)=1.9855
+ v(xfront.xi.xqfollowm.t)=0.1069
+ v(xfront.xi.xqfollowp.t)=0.1068
+ v(xfront.xi.xqtail.t)=0.2937
+ v(xfront.xq.xq1.t)=0.5589
+ v(xfront.xq.xq2.t)=0.5223
+ v(xfront.xq.xq3.t)=0.5610
+ v(xfront.xq.xq4.t)=0.5222
+ v(xfront.xq.xq5.t)=1.4626
+ v(xfront.xq.xq6.t)=1.4660
+ v(xfront.xq.xq7.t)=1.9854
+ v(xfront.xq.xq8.t)=1.9848
+ v(xfront.xq.xqfollowm.t)=0.1068
+ v(xfront.xq.xqfollowp.t)=0.1068
+ v(xfront.xq.xqtail.t)=0.2946
+ v(xqbias.t)=0.7241
