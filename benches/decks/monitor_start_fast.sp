* Start state of the monitor bench's XOR run at fast
* Thermal nodes and the signal's filter at their settled values with the divider running and
* the monitor on, from 30 ns with no skew capacitor (MONITOR_START_STATE=1)
.ic v(filtered)=0.8235
+ v(xbufi.xq1.t)=13.3473
+ v(xbufi.xq2.t)=13.3583
+ v(xbufi.xq3.t)=1.6847
+ v(xbufq.xq1.t)=13.3569
+ v(xbufq.xq2.t)=13.3564
+ v(xbufq.xq3.t)=1.6841
+ v(xc2c.xq1.t)=0.2988
+ v(xc2c.xq2.t)=0.3062
+ v(xc2c.xq3.t)=1.5657
+ v(xc2cq.xq1.t)=0.2989
+ v(xc2cq.xq2.t)=0.3060
+ v(xc2cq.xq3.t)=1.5656
+ v(xdivider.x105.t)=2.8658
+ v(xdivider.x109.t)=0.7460
+ v(xdivider.x127.t)=0.7459
+ v(xdivider.x146.t)=0.9205
+ v(xdivider.x151.t)=0.9205
+ v(xdivider.x156.t)=2.8541
+ v(xdivider.x163.t)=0.9199
+ v(xdivider.x169.t)=2.8575
+ v(xdivider.x180.t)=0.9199
+ v(xdivider.x189.t)=2.8640
+ v(xdivider.xdummy_xq1.t)=1.3948
+ v(xdivider.xdummy_xq10.t)=3.0000
+ v(xdivider.xdummy_xq12.t)=1.0444
+ v(xdivider.xdummy_xq13.t)=1.0404
+ v(xdivider.xdummy_xq14.t)=1.0000
+ v(xdivider.xdummy_xq15.t)=0.9983
+ v(xdivider.xdummy_xq16.t)=2.9994
+ v(xdivider.xdummy_xq17.t)=3.0080
+ v(xdivider.xdummy_xq2.t)=1.3784
+ v(xdivider.xdummy_xq3.t)=1.4016
+ v(xdivider.xdummy_xq4.t)=1.3773
+ v(xdivider.xdummy_xq5.t)=1.0522
+ v(xdivider.xdummy_xq6.t)=1.0592
+ v(xdivider.xdummy_xq7.t)=1.0125
+ v(xdivider.xdummy_xq8.t)=1.0130
+ v(xdivider.xdummy_xq9.t)=3.0090
+ v(xdivider.xfeedback_xq1.t)=1.3946
+ v(xdivider.xfeedback_xq10.t)=3.0019
+ v(xdivider.xfeedback_xq12.t)=1.0440
+ v(xdivider.xfeedback_xq13.t)=1.0404
+ v(xdivider.xfeedback_xq14.t)=1.0018
+ v(xdivider.xfeedback_xq15.t)=0.9989
+ v(xdivider.xfeedback_xq16.t)=3.0016
+ v(xdivider.xfeedback_xq17.t)=3.0119
+ v(xdivider.xfeedback_xq2.t)=1.3789
+ v(xdivider.xfeedback_xq3.t)=1.4000
+ v(xdivider.xfeedback_xq4.t)=1.3775
+ v(xdivider.xfeedback_xq5.t)=1.0527
+ v(xdivider.xfeedback_xq6.t)=1.0616
+ v(xdivider.xfeedback_xq7.t)=1.0121
+ v(xdivider.xfeedback_xq8.t)=1.0131
+ v(xdivider.xfeedback_xq9.t)=3.0129
+ v(xdivider.xiqdiv_xq1.t)=1.1373
+ v(xdivider.xiqdiv_xq10.t)=4.0589
+ v(xdivider.xiqdiv_xq11.t)=3.8959
+ v(xdivider.xiqdiv_xq12.t)=3.8957
+ v(xdivider.xiqdiv_xq2.t)=4.0681
+ v(xdivider.xiqdiv_xq3.t)=4.0578
+ v(xdivider.xiqdiv_xq4.t)=3.8824
+ v(xdivider.xiqdiv_xq5.t)=3.8823
+ v(xdivider.xiqdiv_xq9.t)=4.0618
+ v(xfilter.xq1.t)=3.6124
+ v(xfilter.xqtail.t)=0.6330
+ v(xfront.xi.xq1.t)=0.7611
+ v(xfront.xi.xq2.t)=0.8383
+ v(xfront.xi.xq3.t)=0.7600
+ v(xfront.xi.xq4.t)=0.8358
+ v(xfront.xi.xq5.t)=2.4328
+ v(xfront.xi.xq6.t)=2.4349
+ v(xfront.xi.xq7.t)=2.9205
+ v(xfront.xi.xq8.t)=2.9205
+ v(xfront.xi.xqfollowm.t)=0.6796
+ v(xfront.xi.xqfollowp.t)=0.6795
+ v(xfront.xi.xqtail.t)=0.6535
+ v(xfront.xq.xq1.t)=0.8331
+ v(xfront.xq.xq2.t)=0.7668
+ v(xfront.xq.xq3.t)=0.8329
+ v(xfront.xq.xq4.t)=0.7678
+ v(xfront.xq.xq5.t)=2.4370
+ v(xfront.xq.xq6.t)=2.4407
+ v(xfront.xq.xq7.t)=2.9212
+ v(xfront.xq.xq8.t)=2.9210
+ v(xfront.xq.xqfollowm.t)=0.6794
+ v(xfront.xq.xqfollowp.t)=0.6794
+ v(xfront.xq.xqtail.t)=0.6540
+ v(xqbias.t)=1.1990
