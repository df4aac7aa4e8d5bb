* Tank coil, differential pi model

* Series resistance follows the top-metal temperature coefficient from 25 C
.model coil_metal r (tnom=25 tc1=3.8e-3)

.subckt coil p n ct
lp p mp 0.4n
rp mp ct 1.0 coil_metal
ln n mn 0.4n
rn mn ct 1.0 coil_metal
cp p sub 40f
cn n sub 40f
rsub sub 0 300
.ends coil
