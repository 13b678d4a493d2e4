* ------------------------------------------------------------------------------
* out_hold.spice  replica of the output chain holding out in power-down
* ------------------------------------------------------------------------------

.subckt out_hold ibias out vdd vss

* The hold copies the enabled dark level of out as gp, less the Vgs of the
* sf_buffer follower, plus the Vsg of the out_driver follower. Every current is
* taken from ibias, which keeps flowing in power-down, so the copy follows the
* tail current of the gain stage. It stays on when enabled, where its 0.2 uA
* into out is lost in the 0.48 mA of the driver.

* ------------------------------------------------------------------------------
* Load and buffer replica, 0.36 uA
* ------------------------------------------------------------------------------

* load, rppd like the pair's loads so the drop follows their sheet resistance
* About 775 times a load for 1/790 of its current. The length sets the level
* at tt.
XRload     vdd       rgp       vss  rppd  w=0.5u l=1465u b=0

* buffer replica, diode
* At 1.2u/6u its Vgs sits 55 to 81 mV below that of the 80u/0.3u follower over
* the corners. The pMOS replica sits 66 to 79 mV below its own, and the sink
* below takes up what is left between them. Both replicas have four times the
* area of the smallest pair that tracked, which halves their mismatch.
XMbuffer   rgp       rgp       rbuf     vss  sg13_lv_nmos w=1.2u l=6u    ng=1  ad=0.408p as=0.408p pd=3.08u ps=3.08u

* sink, eight 1u/2u in series from ibias for 0.36 uA
* A stack of the tail's own 2u/1u unit follows the tail current more closely,
* but this one errs against the tail the opposite way from the two replica
* followers over process and temperature, so their sum holds at every corner.
XMsink1    rbuf      ibias     sink1    vss  sg13_lv_nmos w=1u   l=2u    ng=1  ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMsink2    sink1     ibias     sink2    vss  sg13_lv_nmos w=1u   l=2u    ng=1  ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMsink3    sink2     ibias     sink3    vss  sg13_lv_nmos w=1u   l=2u    ng=1  ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMsink4    sink3     ibias     sink4    vss  sg13_lv_nmos w=1u   l=2u    ng=1  ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMsink5    sink4     ibias     sink5    vss  sg13_lv_nmos w=1u   l=2u    ng=1  ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMsink6    sink5     ibias     sink6    vss  sg13_lv_nmos w=1u   l=2u    ng=1  ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMsink7    sink6     ibias     sink7    vss  sg13_lv_nmos w=1u   l=2u    ng=1  ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMsink8    sink7     ibias     vss      vss  sg13_lv_nmos w=1u   l=2u    ng=1  ad=0.34p as=0.34p pd=2.68u ps=2.68u

* ------------------------------------------------------------------------------
* Follower replica, 0.2 uA
* ------------------------------------------------------------------------------

* mirror reference, long for matching with the source
XMref      pref      pref      vdd      vdd  sg13_lv_pmos w=2u   l=1.5u  ng=1  ad=0.68p as=0.68p pd=4.68u ps=4.68u

* reference sink, fifty of the tail's 2u/1u unit in series for 0.2 uA
XMrsink1   pref      ibias     rsink1   vss  sg13_lv_nmos w=2u   l=1u    ng=1  ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMrsink2   rsink1    ibias     rsink2   vss  sg13_lv_nmos w=2u   l=1u    ng=1  ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMrsink3   rsink2    ibias     rsink3   vss  sg13_lv_nmos w=2u   l=1u    ng=1  ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMrsink4   rsink3    ibias     rsink4   vss  sg13_lv_nmos w=2u   l=1u    ng=1  ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMrsink5   rsink4    ibias     rsink5   vss  sg13_lv_nmos w=2u   l=1u    ng=1  ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMrsink6   rsink5    ibias     rsink6   vss  sg13_lv_nmos w=2u   l=1u    ng=1  ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMrsink7   rsink6    ibias     rsink7   vss  sg13_lv_nmos w=2u   l=1u    ng=1  ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMrsink8   rsink7    ibias     rsink8   vss  sg13_lv_nmos w=2u   l=1u    ng=1  ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMrsink9   rsink8    ibias     rsink9   vss  sg13_lv_nmos w=2u   l=1u    ng=1  ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMrsink10  rsink9    ibias     rsink10  vss  sg13_lv_nmos w=2u   l=1u    ng=1  ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMrsink11  rsink10   ibias     rsink11  vss  sg13_lv_nmos w=2u   l=1u    ng=1  ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMrsink12  rsink11   ibias     rsink12  vss  sg13_lv_nmos w=2u   l=1u    ng=1  ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMrsink13  rsink12   ibias     rsink13  vss  sg13_lv_nmos w=2u   l=1u    ng=1  ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMrsink14  rsink13   ibias     rsink14  vss  sg13_lv_nmos w=2u   l=1u    ng=1  ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMrsink15  rsink14   ibias     rsink15  vss  sg13_lv_nmos w=2u   l=1u    ng=1  ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMrsink16  rsink15   ibias     rsink16  vss  sg13_lv_nmos w=2u   l=1u    ng=1  ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMrsink17  rsink16   ibias     rsink17  vss  sg13_lv_nmos w=2u   l=1u    ng=1  ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMrsink18  rsink17   ibias     rsink18  vss  sg13_lv_nmos w=2u   l=1u    ng=1  ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMrsink19  rsink18   ibias     rsink19  vss  sg13_lv_nmos w=2u   l=1u    ng=1  ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMrsink20  rsink19   ibias     rsink20  vss  sg13_lv_nmos w=2u   l=1u    ng=1  ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMrsink21  rsink20   ibias     rsink21  vss  sg13_lv_nmos w=2u   l=1u    ng=1  ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMrsink22  rsink21   ibias     rsink22  vss  sg13_lv_nmos w=2u   l=1u    ng=1  ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMrsink23  rsink22   ibias     rsink23  vss  sg13_lv_nmos w=2u   l=1u    ng=1  ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMrsink24  rsink23   ibias     rsink24  vss  sg13_lv_nmos w=2u   l=1u    ng=1  ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMrsink25  rsink24   ibias     rsink25  vss  sg13_lv_nmos w=2u   l=1u    ng=1  ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMrsink26  rsink25   ibias     rsink26  vss  sg13_lv_nmos w=2u   l=1u    ng=1  ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMrsink27  rsink26   ibias     rsink27  vss  sg13_lv_nmos w=2u   l=1u    ng=1  ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMrsink28  rsink27   ibias     rsink28  vss  sg13_lv_nmos w=2u   l=1u    ng=1  ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMrsink29  rsink28   ibias     rsink29  vss  sg13_lv_nmos w=2u   l=1u    ng=1  ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMrsink30  rsink29   ibias     rsink30  vss  sg13_lv_nmos w=2u   l=1u    ng=1  ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMrsink31  rsink30   ibias     rsink31  vss  sg13_lv_nmos w=2u   l=1u    ng=1  ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMrsink32  rsink31   ibias     rsink32  vss  sg13_lv_nmos w=2u   l=1u    ng=1  ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMrsink33  rsink32   ibias     rsink33  vss  sg13_lv_nmos w=2u   l=1u    ng=1  ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMrsink34  rsink33   ibias     rsink34  vss  sg13_lv_nmos w=2u   l=1u    ng=1  ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMrsink35  rsink34   ibias     rsink35  vss  sg13_lv_nmos w=2u   l=1u    ng=1  ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMrsink36  rsink35   ibias     rsink36  vss  sg13_lv_nmos w=2u   l=1u    ng=1  ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMrsink37  rsink36   ibias     rsink37  vss  sg13_lv_nmos w=2u   l=1u    ng=1  ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMrsink38  rsink37   ibias     rsink38  vss  sg13_lv_nmos w=2u   l=1u    ng=1  ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMrsink39  rsink38   ibias     rsink39  vss  sg13_lv_nmos w=2u   l=1u    ng=1  ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMrsink40  rsink39   ibias     rsink40  vss  sg13_lv_nmos w=2u   l=1u    ng=1  ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMrsink41  rsink40   ibias     rsink41  vss  sg13_lv_nmos w=2u   l=1u    ng=1  ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMrsink42  rsink41   ibias     rsink42  vss  sg13_lv_nmos w=2u   l=1u    ng=1  ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMrsink43  rsink42   ibias     rsink43  vss  sg13_lv_nmos w=2u   l=1u    ng=1  ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMrsink44  rsink43   ibias     rsink44  vss  sg13_lv_nmos w=2u   l=1u    ng=1  ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMrsink45  rsink44   ibias     rsink45  vss  sg13_lv_nmos w=2u   l=1u    ng=1  ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMrsink46  rsink45   ibias     rsink46  vss  sg13_lv_nmos w=2u   l=1u    ng=1  ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMrsink47  rsink46   ibias     rsink47  vss  sg13_lv_nmos w=2u   l=1u    ng=1  ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMrsink48  rsink47   ibias     rsink48  vss  sg13_lv_nmos w=2u   l=1u    ng=1  ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMrsink49  rsink48   ibias     rsink49  vss  sg13_lv_nmos w=2u   l=1u    ng=1  ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMrsink50  rsink49   ibias     vss      vss  sg13_lv_nmos w=2u   l=1u    ng=1  ad=0.68p as=0.68p pd=4.68u ps=4.68u

* source, equal to the reference
* Only these 0.2 uA pull out up, so out settles slowly after power-down entry
* if the driver left it low. It falls fast.
XMsource   out       pref      vdd      vdd  sg13_lv_pmos w=2u   l=1.5u  ng=1  ad=0.68p as=0.68p pd=4.68u ps=4.68u

* follower replica, well tied to its source like the driver's
* 1u/0.6u, sized with the buffer replica so that their offsets cancel
XMfollow   vss       rbuf      out      out  sg13_lv_pmos w=1u   l=0.6u  ng=1  ad=0.34p as=0.34p pd=2.68u ps=2.68u

.ends out_hold
