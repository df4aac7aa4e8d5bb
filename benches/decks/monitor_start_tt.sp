* Start state of the monitor bench's XOR run at tt
* Thermal nodes and the signal's filter at their settled values with the divider running and
* the monitor on, from 30 ns with no skew capacitor (MONITOR_START_STATE=1)
.ic v(filtered)=0.7927
+ v(xbufi.xq1.t)=11.7597
+ v(xbufi.xq2.t)=11.7642
+ v(xbufi.xq3.t)=1.3374
+ v(xbufq.xq1.t)=11.7746
+ v(xbufq.xq2.t)=11.7788
+ v(xbufq.xq3.t)=1.3364
+ v(xc2c.xq1.t)=0.2377
+ v(xc2c.xq2.t)=0.2444
+ v(xc2c.xq3.t)=1.2930
+ v(xc2cq.xq1.t)=0.2379
+ v(xc2cq.xq2.t)=0.2444
+ v(xc2cq.xq3.t)=1.2929
+ v(xdivider.x105.t)=0.3626
+ v(xdivider.x124.t)=0.7596
+ v(xdivider.x129.t)=0.7596
+ v(xdivider.x135.t)=0.3626
+ v(xdivider.x155.t)=0.7585
+ v(xdivider.x168.t)=0.7585
+ v(xdivider.xdummy_xq1.t)=1.1581
+ v(xdivider.xdummy_xq10.t)=2.4286
+ v(xdivider.xdummy_xq12.t)=0.8573
+ v(xdivider.xdummy_xq13.t)=0.8526
+ v(xdivider.xdummy_xq14.t)=0.8185
+ v(xdivider.xdummy_xq15.t)=0.8166
+ v(xdivider.xdummy_xq16.t)=2.4279
+ v(xdivider.xdummy_xq17.t)=2.4396
+ v(xdivider.xdummy_xq2.t)=1.0930
+ v(xdivider.xdummy_xq3.t)=1.1667
+ v(xdivider.xdummy_xq4.t)=1.0909
+ v(xdivider.xdummy_xq5.t)=0.8681
+ v(xdivider.xdummy_xq6.t)=0.8745
+ v(xdivider.xdummy_xq7.t)=0.8277
+ v(xdivider.xdummy_xq8.t)=0.8275
+ v(xdivider.xdummy_xq9.t)=2.4404
+ v(xdivider.xfeedback_xq1.t)=1.1579
+ v(xdivider.xfeedback_xq10.t)=2.4251
+ v(xdivider.xfeedback_xq12.t)=0.8570
+ v(xdivider.xfeedback_xq13.t)=0.8528
+ v(xdivider.xfeedback_xq14.t)=0.8189
+ v(xdivider.xfeedback_xq15.t)=0.8162
+ v(xdivider.xfeedback_xq16.t)=2.4245
+ v(xdivider.xfeedback_xq17.t)=2.4385
+ v(xdivider.xfeedback_xq2.t)=1.0931
+ v(xdivider.xfeedback_xq3.t)=1.1663
+ v(xdivider.xfeedback_xq4.t)=1.0912
+ v(xdivider.xfeedback_xq5.t)=0.8675
+ v(xdivider.xfeedback_xq6.t)=0.8748
+ v(xdivider.xfeedback_xq7.t)=0.8275
+ v(xdivider.xfeedback_xq8.t)=0.8277
+ v(xdivider.xfeedback_xq9.t)=2.4393
+ v(xdivider.xiqdiv_xq1.t)=0.8759
+ v(xdivider.xiqdiv_xq10.t)=3.1204
+ v(xdivider.xiqdiv_xq11.t)=2.7970
+ v(xdivider.xiqdiv_xq12.t)=2.7911
+ v(xdivider.xiqdiv_xq13.t)=11.4516
+ v(xdivider.xiqdiv_xq14.t)=11.4385
+ v(xdivider.xiqdiv_xq2.t)=3.1317
+ v(xdivider.xiqdiv_xq3.t)=3.1250
+ v(xdivider.xiqdiv_xq4.t)=2.7771
+ v(xdivider.xiqdiv_xq5.t)=2.7778
+ v(xdivider.xiqdiv_xq6.t)=11.4341
+ v(xdivider.xiqdiv_xq7.t)=11.4545
+ v(xdivider.xiqdiv_xq9.t)=3.1247
+ v(xfilter.xq1.t)=2.8875
+ v(xfilter.xqtail.t)=0.3423
+ v(xfront.xi.xq1.t)=0.6393
+ v(xfront.xi.xq2.t)=0.6860
+ v(xfront.xi.xq3.t)=0.6384
+ v(xfront.xi.xq4.t)=0.6850
+ v(xfront.xi.xq5.t)=1.9441
+ v(xfront.xi.xq6.t)=1.9481
+ v(xfront.xi.xq7.t)=2.4628
+ v(xfront.xi.xq8.t)=2.4630
+ v(xfront.xi.xqfollowm.t)=0.3547
+ v(xfront.xi.xqfollowp.t)=0.3547
+ v(xfront.xi.xqtail.t)=0.4593
+ v(xfront.xq.xq1.t)=0.6853
+ v(xfront.xq.xq2.t)=0.6403
+ v(xfront.xq.xq3.t)=0.6860
+ v(xfront.xq.xq4.t)=0.6417
+ v(xfront.xq.xq5.t)=1.9403
+ v(xfront.xq.xq6.t)=1.9433
+ v(xfront.xq.xq7.t)=2.4631
+ v(xfront.xq.xq8.t)=2.4626
+ v(xfront.xq.xqfollowm.t)=0.3546
+ v(xfront.xq.xqfollowp.t)=0.3546
+ v(xfront.xq.xqtail.t)=0.4600
+ v(xqbias.t)=0.9547
