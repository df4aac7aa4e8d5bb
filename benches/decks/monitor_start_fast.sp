* Start state of the monitor bench's XOR run at fast
* Thermal nodes and the signal's filter at their settled values with the divider running and
* the monitor on, from 30 ns with no skew capacitor (MONITOR_START_STATE=1)
.ic v(filtered)=0.8234
+ v(xbufi.xq1.t)=13.3285
+ v(xbufi.xq2.t)=13.3168
+ v(xbufi.xq3.t)=1.6862
+ v(xbufq.xq1.t)=13.3275
+ v(xbufq.xq2.t)=13.3252
+ v(xbufq.xq3.t)=1.6856
+ v(xc2c.xq1.t)=0.2986
+ v(xc2c.xq2.t)=0.3058
+ v(xc2c.xq3.t)=1.5654
+ v(xc2cq.xq1.t)=0.2986
+ v(xc2cq.xq2.t)=0.3058
+ v(xc2cq.xq3.t)=1.5653
+ v(xdivider.x105.t)=0.7961
+ v(xdivider.x124.t)=0.9222
+ v(xdivider.x129.t)=0.9222
+ v(xdivider.x135.t)=0.7963
+ v(xdivider.x155.t)=0.9216
+ v(xdivider.x168.t)=0.9216
+ v(xdivider.xdummy_xq1.t)=1.3902
+ v(xdivider.xdummy_xq10.t)=2.9982
+ v(xdivider.xdummy_xq12.t)=1.0438
+ v(xdivider.xdummy_xq13.t)=1.0402
+ v(xdivider.xdummy_xq14.t)=1.0006
+ v(xdivider.xdummy_xq15.t)=0.9991
+ v(xdivider.xdummy_xq16.t)=2.9976
+ v(xdivider.xdummy_xq17.t)=3.0060
+ v(xdivider.xdummy_xq2.t)=1.3797
+ v(xdivider.xdummy_xq3.t)=1.4000
+ v(xdivider.xdummy_xq4.t)=1.3784
+ v(xdivider.xdummy_xq5.t)=1.0527
+ v(xdivider.xdummy_xq6.t)=1.0594
+ v(xdivider.xdummy_xq7.t)=1.0128
+ v(xdivider.xdummy_xq8.t)=1.0139
+ v(xdivider.xdummy_xq9.t)=3.0070
+ v(xdivider.xfeedback_xq1.t)=1.3901
+ v(xdivider.xfeedback_xq10.t)=2.9944
+ v(xdivider.xfeedback_xq12.t)=1.0434
+ v(xdivider.xfeedback_xq13.t)=1.0404
+ v(xdivider.xfeedback_xq14.t)=1.0016
+ v(xdivider.xfeedback_xq15.t)=0.9987
+ v(xdivider.xfeedback_xq16.t)=2.9939
+ v(xdivider.xfeedback_xq17.t)=3.0056
+ v(xdivider.xfeedback_xq2.t)=1.3802
+ v(xdivider.xfeedback_xq3.t)=1.3971
+ v(xdivider.xfeedback_xq4.t)=1.3787
+ v(xdivider.xfeedback_xq5.t)=1.0527
+ v(xdivider.xfeedback_xq6.t)=1.0605
+ v(xdivider.xfeedback_xq7.t)=1.0123
+ v(xdivider.xfeedback_xq8.t)=1.0145
+ v(xdivider.xfeedback_xq9.t)=3.0066
+ v(xdivider.xiqdiv_xq1.t)=1.1318
+ v(xdivider.xiqdiv_xq10.t)=4.0405
+ v(xdivider.xiqdiv_xq11.t)=3.8649
+ v(xdivider.xiqdiv_xq12.t)=3.8590
+ v(xdivider.xiqdiv_xq13.t)=10.9674
+ v(xdivider.xiqdiv_xq14.t)=10.9618
+ v(xdivider.xiqdiv_xq2.t)=4.0488
+ v(xdivider.xiqdiv_xq3.t)=4.0374
+ v(xdivider.xiqdiv_xq4.t)=3.8505
+ v(xdivider.xiqdiv_xq5.t)=3.8477
+ v(xdivider.xiqdiv_xq6.t)=10.9544
+ v(xdivider.xiqdiv_xq7.t)=10.9646
+ v(xdivider.xiqdiv_xq9.t)=4.0424
+ v(xfilter.xq1.t)=3.6126
+ v(xfilter.xqtail.t)=0.6330
+ v(xfront.xi.xq1.t)=0.7588
+ v(xfront.xi.xq2.t)=0.8433
+ v(xfront.xi.xq3.t)=0.7605
+ v(xfront.xi.xq4.t)=0.8401
+ v(xfront.xi.xq5.t)=2.4384
+ v(xfront.xi.xq6.t)=2.4398
+ v(xfront.xi.xq7.t)=2.9209
+ v(xfront.xi.xq8.t)=2.9207
+ v(xfront.xi.xqfollowm.t)=0.6790
+ v(xfront.xi.xqfollowp.t)=0.6790
+ v(xfront.xi.xqtail.t)=0.6549
+ v(xfront.xq.xq1.t)=0.8425
+ v(xfront.xq.xq2.t)=0.7557
+ v(xfront.xq.xq3.t)=0.8419
+ v(xfront.xq.xq4.t)=0.7657
+ v(xfront.xq.xq5.t)=2.4291
+ v(xfront.xq.xq6.t)=2.4379
+ v(xfront.xq.xq7.t)=2.9202
+ v(xfront.xq.xq8.t)=2.9205
+ v(xfront.xq.xqfollowm.t)=0.6788
+ v(xfront.xq.xqfollowp.t)=0.6788
+ v(xfront.xq.xqtail.t)=0.6554
+ v(xqbias.t)=1.1990
