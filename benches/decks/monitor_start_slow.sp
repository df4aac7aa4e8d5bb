* Start state of the monitor bench's XOR run at slow
* Thermal nodes and the signal's filter at their settled values with the divider running and
* the monitor on, from 30 ns with no skew capacitor (MONITOR_START_STATE=1)
.ic v(filtered)=0.7812
+ v(xbufi.xq1.t)=10.5838
+ v(xbufi.xq2.t)=10.5850
+ v(xbufi.xq3.t)=1.0478
+ v(xbufq.xq1.t)=10.5997
+ v(xbufq.xq2.t)=10.6144
+ v(xbufq.xq3.t)=1.0463
+ v(xc2c.xq1.t)=0.1715
+ v(xc2c.xq2.t)=0.1771
+ v(xc2c.xq3.t)=1.1052
+ v(xc2cq.xq1.t)=0.1715
+ v(xc2cq.xq2.t)=0.1771
+ v(xc2cq.xq3.t)=1.1052
+ v(xdivider.x105.t)=0.1526
+ v(xdivider.x124.t)=0.6530
+ v(xdivider.x129.t)=0.6530
+ v(xdivider.x135.t)=0.1526
+ v(xdivider.x155.t)=0.6513
+ v(xdivider.x168.t)=0.6513
+ v(xdivider.xdummy_xq1.t)=0.9670
+ v(xdivider.xdummy_xq10.t)=1.9954
+ v(xdivider.xdummy_xq12.t)=0.6697
+ v(xdivider.xdummy_xq13.t)=0.6659
+ v(xdivider.xdummy_xq14.t)=0.6291
+ v(xdivider.xdummy_xq15.t)=0.6276
+ v(xdivider.xdummy_xq16.t)=1.9947
+ v(xdivider.xdummy_xq17.t)=2.0064
+ v(xdivider.xdummy_xq2.t)=0.8761
+ v(xdivider.xdummy_xq3.t)=0.9748
+ v(xdivider.xdummy_xq4.t)=0.8734
+ v(xdivider.xdummy_xq5.t)=0.6795
+ v(xdivider.xdummy_xq6.t)=0.6854
+ v(xdivider.xdummy_xq7.t)=0.6388
+ v(xdivider.xdummy_xq8.t)=0.6382
+ v(xdivider.xdummy_xq9.t)=2.0073
+ v(xdivider.xfeedback_xq1.t)=0.9663
+ v(xdivider.xfeedback_xq10.t)=1.9909
+ v(xdivider.xfeedback_xq12.t)=0.6700
+ v(xdivider.xfeedback_xq13.t)=0.6662
+ v(xdivider.xfeedback_xq14.t)=0.6287
+ v(xdivider.xfeedback_xq15.t)=0.6271
+ v(xdivider.xfeedback_xq16.t)=1.9902
+ v(xdivider.xfeedback_xq17.t)=2.0027
+ v(xdivider.xfeedback_xq2.t)=0.8764
+ v(xdivider.xfeedback_xq3.t)=0.9750
+ v(xdivider.xfeedback_xq4.t)=0.8745
+ v(xdivider.xfeedback_xq5.t)=0.6788
+ v(xdivider.xfeedback_xq6.t)=0.6847
+ v(xdivider.xfeedback_xq7.t)=0.6391
+ v(xdivider.xfeedback_xq8.t)=0.6385
+ v(xdivider.xfeedback_xq9.t)=2.0035
+ v(xdivider.xiqdiv_xq1.t)=0.6172
+ v(xdivider.xiqdiv_xq10.t)=2.4504
+ v(xdivider.xiqdiv_xq11.t)=1.9569
+ v(xdivider.xiqdiv_xq12.t)=1.9553
+ v(xdivider.xiqdiv_xq13.t)=10.4291
+ v(xdivider.xiqdiv_xq14.t)=10.4117
+ v(xdivider.xiqdiv_xq2.t)=2.4686
+ v(xdivider.xiqdiv_xq3.t)=2.4547
+ v(xdivider.xiqdiv_xq4.t)=1.9379
+ v(xdivider.xiqdiv_xq5.t)=1.9373
+ v(xdivider.xiqdiv_xq6.t)=10.4097
+ v(xdivider.xiqdiv_xq7.t)=10.4307
+ v(xdivider.xiqdiv_xq9.t)=2.4583
+ v(xfilter.xq1.t)=2.1754
+ v(xfilter.xqtail.t)=0.1094
+ v(xfront.xi.xq1.t)=0.5717
+ v(xfront.xi.xq2.t)=0.5439
+ v(xfront.xi.xq3.t)=0.5693
+ v(xfront.xi.xq4.t)=0.5428
+ v(xfront.xi.xq5.t)=1.4618
+ v(xfront.xi.xq6.t)=1.4683
+ v(xfront.xi.xq7.t)=1.9861
+ v(xfront.xi.xq8.t)=1.9864
+ v(xfront.xi.xqfollowm.t)=0.1079
+ v(xfront.xi.xqfollowp.t)=0.1079
+ v(xfront.xi.xqtail.t)=0.2825
+ v(xfront.xq.xq1.t)=0.5437
+ v(xfront.xq.xq2.t)=0.5727
+ v(xfront.xq.xq3.t)=0.5456
+ v(xfront.xq.xq4.t)=0.5728
+ v(xfront.xq.xq5.t)=1.4574
+ v(xfront.xq.xq6.t)=1.4596
+ v(xfront.xq.xq7.t)=1.9862
+ v(xfront.xq.xq8.t)=1.9856
+ v(xfront.xq.xqfollowm.t)=0.1078
+ v(xfront.xq.xqfollowp.t)=0.1078
+ v(xfront.xq.xqtail.t)=0.2834
+ v(xqbias.t)=0.7234
