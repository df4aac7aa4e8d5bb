* Start state of the monitor bench's XOR run at slow
* Thermal nodes and the signal's filter at their settled values with the divider running and
* the monitor on, from 30 ns with no skew capacitor (MONITOR_START_STATE=1)
.ic v(filtered)=0.7801
+ v(xbufi.xq1.t)=10.2545
+ v(xbufi.xq2.t)=10.2639
+ v(xbufi.xq3.t)=1.0687
+ v(xbufq.xq1.t)=10.2736
+ v(xbufq.xq2.t)=10.2908
+ v(xbufq.xq3.t)=1.0672
+ v(xc2c.xq1.t)=0.1712
+ v(xc2c.xq2.t)=0.1770
+ v(xc2c.xq3.t)=1.1057
+ v(xc2cq.xq1.t)=0.1712
+ v(xc2cq.xq2.t)=0.1770
+ v(xc2cq.xq3.t)=1.1057
+ v(xdivider.x105.t)=0.2321
+ v(xdivider.x124.t)=0.6781
+ v(xdivider.x129.t)=0.6781
+ v(xdivider.x134.t)=4.9788
+ v(xdivider.x137.t)=0.2320
+ v(xdivider.x157.t)=0.6764
+ v(xdivider.x170.t)=0.6764
+ v(xdivider.x178.t)=4.9911
+ v(xdivider.x183.t)=4.9931
+ v(xdivider.x191.t)=4.9822
+ v(xdivider.xdummy_xq1.t)=0.9426
+ v(xdivider.xdummy_xq10.t)=1.9347
+ v(xdivider.xdummy_xq12.t)=0.6672
+ v(xdivider.xdummy_xq13.t)=0.6635
+ v(xdivider.xdummy_xq14.t)=0.6303
+ v(xdivider.xdummy_xq15.t)=0.6278
+ v(xdivider.xdummy_xq16.t)=1.9338
+ v(xdivider.xdummy_xq17.t)=1.9476
+ v(xdivider.xdummy_xq2.t)=0.8948
+ v(xdivider.xdummy_xq3.t)=0.9522
+ v(xdivider.xdummy_xq4.t)=0.8909
+ v(xdivider.xdummy_xq5.t)=0.6773
+ v(xdivider.xdummy_xq6.t)=0.6838
+ v(xdivider.xdummy_xq7.t)=0.6389
+ v(xdivider.xdummy_xq8.t)=0.6382
+ v(xdivider.xdummy_xq9.t)=1.9486
+ v(xdivider.xfeedback_xq1.t)=0.9418
+ v(xdivider.xfeedback_xq10.t)=1.9289
+ v(xdivider.xfeedback_xq12.t)=0.6671
+ v(xdivider.xfeedback_xq13.t)=0.6639
+ v(xdivider.xfeedback_xq14.t)=0.6302
+ v(xdivider.xfeedback_xq15.t)=0.6282
+ v(xdivider.xfeedback_xq16.t)=1.9280
+ v(xdivider.xfeedback_xq17.t)=1.9453
+ v(xdivider.xfeedback_xq2.t)=0.8956
+ v(xdivider.xfeedback_xq3.t)=0.9506
+ v(xdivider.xfeedback_xq4.t)=0.8922
+ v(xdivider.xfeedback_xq5.t)=0.6779
+ v(xdivider.xfeedback_xq6.t)=0.6836
+ v(xdivider.xfeedback_xq7.t)=0.6389
+ v(xdivider.xfeedback_xq8.t)=0.6387
+ v(xdivider.xfeedback_xq9.t)=1.9462
+ v(xdivider.xiqdiv_xq1.t)=0.6276
+ v(xdivider.xiqdiv_xq10.t)=2.2816
+ v(xdivider.xiqdiv_xq11.t)=1.7272
+ v(xdivider.xiqdiv_xq12.t)=1.7257
+ v(xdivider.xiqdiv_xq2.t)=2.3034
+ v(xdivider.xiqdiv_xq3.t)=2.2858
+ v(xdivider.xiqdiv_xq4.t)=1.7047
+ v(xdivider.xiqdiv_xq5.t)=1.7047
+ v(xdivider.xiqdiv_xq9.t)=2.2906
+ v(xfilter.xq1.t)=2.1773
+ v(xfilter.xqtail.t)=0.1093
+ v(xfront.xi.xq1.t)=0.5078
+ v(xfront.xi.xq2.t)=0.5639
+ v(xfront.xi.xq3.t)=0.5063
+ v(xfront.xi.xq4.t)=0.5621
+ v(xfront.xi.xq5.t)=1.4675
+ v(xfront.xi.xq6.t)=1.4748
+ v(xfront.xi.xq7.t)=1.9839
+ v(xfront.xi.xq8.t)=1.9840
+ v(xfront.xi.xqfollowm.t)=0.1068
+ v(xfront.xi.xqfollowp.t)=0.1068
+ v(xfront.xi.xqtail.t)=0.2960
+ v(xfront.xq.xq1.t)=0.5634
+ v(xfront.xq.xq2.t)=0.5093
+ v(xfront.xq.xq3.t)=0.5651
+ v(xfront.xq.xq4.t)=0.5095
+ v(xfront.xq.xq5.t)=1.4631
+ v(xfront.xq.xq6.t)=1.4663
+ v(xfront.xq.xq7.t)=1.9838
+ v(xfront.xq.xq8.t)=1.9831
+ v(xfront.xq.xqfollowm.t)=0.1068
+ v(xfront.xq.xqfollowp.t)=0.1067
+ v(xfront.xq.xqtail.t)=0.2969
+ v(xqbias.t)=0.7240
