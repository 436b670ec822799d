* idac_array

.subckt idac_array GP0 GP1 GP2 GP3 GP4 GP5 GP6 GP7 GP8 GP9 GP10 GP11 GP12 GP13 GP14 GP15 GP16 GP17 GP18 GP19 GP20 GP21 GP22 GP23 GP24 GP25 GP26 GP27 GP28 GP29 GP30 GP31 GP32 GP33 GP34 GP35
+ GN0 GN1 GN2 GN3 GN4 GN5 GN6 GN7 GN8 GN9 GN10 GN11 GN12 GN13 GN14 GN15 GN16 GN17 GN18 GN19 GN20 GN21 GN22 GN23 GN24 GN25 GN26 GN27 GN28 GN29 GN30 GN31 GN32 GN33 GN34 GN35
+ IREF IOUTP IOUTN VLO VLOL AVDD AVSS

* Supply feeds, wire estimates
* Each array and the replica get their own AVDD strap, so these are the
* unshared parts of the feed: 0.2 ohm of thick top metal each. A drop here
* lowers every source of that array against the replica, so it shows as DNL
* at the major carries and as gain error.
rfeedu AVDD AVDDU 0.2
rfeedb AVDD AVDDB 0.2
rfeedr AVDD AVDDR 0.2

* Bias and low rails
* The latches get their own copy of the follower, VLOL, from the same VLOB.
* A latch draws about 30 fC more on a switching update than on a hold, and on
* VLO that charge would move every ON switch gate with the data. VLO carries
* only the drivers' charge, which their dummy load keeps the same on every
* update. The copy holds VLOL at VLO's level, so the drivers' inputs go as low
* as their sources at every corner.
xbias IREF VBP VBC VBUF VKA VLOB AVDDR AVSS bias_gen
xlow VLOB VLO AVDD AVSS low_rail
xlowl VLOB VLOL AVDD AVSS low_rail

* Source arrays
xunary AVDDU VBP VBC SRC0 SRC1 SRC2 SRC3 SRC4 SRC5 SRC6 SRC7 SRC8 SRC9 SRC10 SRC11 SRC12 SRC13 SRC14 SRC15 SRC16 SRC17 SRC18 SRC19 SRC20 SRC21 SRC22 SRC23 SRC24 SRC25 SRC26 SRC27 SRC28 SRC29 SRC30 unary_array
xbinary AVDDB VBP VBC SRC31 SRC32 SRC33 SRC34 SRC35 binary_array

* Route from each unary output pin to its switch, wire estimate
* The drawn array ends each output in a stub of about 3.8 fF at its pin,
* which its extraction carries; these 10 fF stand for the Metal3 route from
* that pin to the switch, which no layout draws yet.
xwsrc0 SRC0 AVDDU cparasitic C=10f
xwsrc1 SRC1 AVDDU cparasitic C=10f
xwsrc2 SRC2 AVDDU cparasitic C=10f
xwsrc3 SRC3 AVDDU cparasitic C=10f
xwsrc4 SRC4 AVDDU cparasitic C=10f
xwsrc5 SRC5 AVDDU cparasitic C=10f
xwsrc6 SRC6 AVDDU cparasitic C=10f
xwsrc7 SRC7 AVDDU cparasitic C=10f
xwsrc8 SRC8 AVDDU cparasitic C=10f
xwsrc9 SRC9 AVDDU cparasitic C=10f
xwsrc10 SRC10 AVDDU cparasitic C=10f
xwsrc11 SRC11 AVDDU cparasitic C=10f
xwsrc12 SRC12 AVDDU cparasitic C=10f
xwsrc13 SRC13 AVDDU cparasitic C=10f
xwsrc14 SRC14 AVDDU cparasitic C=10f
xwsrc15 SRC15 AVDDU cparasitic C=10f
xwsrc16 SRC16 AVDDU cparasitic C=10f
xwsrc17 SRC17 AVDDU cparasitic C=10f
xwsrc18 SRC18 AVDDU cparasitic C=10f
xwsrc19 SRC19 AVDDU cparasitic C=10f
xwsrc20 SRC20 AVDDU cparasitic C=10f
xwsrc21 SRC21 AVDDU cparasitic C=10f
xwsrc22 SRC22 AVDDU cparasitic C=10f
xwsrc23 SRC23 AVDDU cparasitic C=10f
xwsrc24 SRC24 AVDDU cparasitic C=10f
xwsrc25 SRC25 AVDDU cparasitic C=10f
xwsrc26 SRC26 AVDDU cparasitic C=10f
xwsrc27 SRC27 AVDDU cparasitic C=10f
xwsrc28 SRC28 AVDDU cparasitic C=10f
xwsrc29 SRC29 AVDDU cparasitic C=10f
xwsrc30 SRC30 AVDDU cparasitic C=10f

* Switches, unary 0 to 30 then binary 0 to 4
* Each binary cell has its own switch sizes, scaled to its current, so its
* SRC node recovers from the gate edge as fast as a unary cell's.
xsw0 SRC0 GP0 GN0 IOUTP IOUTN VBUF VKA AVDD cell_switch
xsw1 SRC1 GP1 GN1 IOUTP IOUTN VBUF VKA AVDD cell_switch
xsw2 SRC2 GP2 GN2 IOUTP IOUTN VBUF VKA AVDD cell_switch
xsw3 SRC3 GP3 GN3 IOUTP IOUTN VBUF VKA AVDD cell_switch
xsw4 SRC4 GP4 GN4 IOUTP IOUTN VBUF VKA AVDD cell_switch
xsw5 SRC5 GP5 GN5 IOUTP IOUTN VBUF VKA AVDD cell_switch
xsw6 SRC6 GP6 GN6 IOUTP IOUTN VBUF VKA AVDD cell_switch
xsw7 SRC7 GP7 GN7 IOUTP IOUTN VBUF VKA AVDD cell_switch
xsw8 SRC8 GP8 GN8 IOUTP IOUTN VBUF VKA AVDD cell_switch
xsw9 SRC9 GP9 GN9 IOUTP IOUTN VBUF VKA AVDD cell_switch
xsw10 SRC10 GP10 GN10 IOUTP IOUTN VBUF VKA AVDD cell_switch
xsw11 SRC11 GP11 GN11 IOUTP IOUTN VBUF VKA AVDD cell_switch
xsw12 SRC12 GP12 GN12 IOUTP IOUTN VBUF VKA AVDD cell_switch
xsw13 SRC13 GP13 GN13 IOUTP IOUTN VBUF VKA AVDD cell_switch
xsw14 SRC14 GP14 GN14 IOUTP IOUTN VBUF VKA AVDD cell_switch
xsw15 SRC15 GP15 GN15 IOUTP IOUTN VBUF VKA AVDD cell_switch
xsw16 SRC16 GP16 GN16 IOUTP IOUTN VBUF VKA AVDD cell_switch
xsw17 SRC17 GP17 GN17 IOUTP IOUTN VBUF VKA AVDD cell_switch
xsw18 SRC18 GP18 GN18 IOUTP IOUTN VBUF VKA AVDD cell_switch
xsw19 SRC19 GP19 GN19 IOUTP IOUTN VBUF VKA AVDD cell_switch
xsw20 SRC20 GP20 GN20 IOUTP IOUTN VBUF VKA AVDD cell_switch
xsw21 SRC21 GP21 GN21 IOUTP IOUTN VBUF VKA AVDD cell_switch
xsw22 SRC22 GP22 GN22 IOUTP IOUTN VBUF VKA AVDD cell_switch
xsw23 SRC23 GP23 GN23 IOUTP IOUTN VBUF VKA AVDD cell_switch
xsw24 SRC24 GP24 GN24 IOUTP IOUTN VBUF VKA AVDD cell_switch
xsw25 SRC25 GP25 GN25 IOUTP IOUTN VBUF VKA AVDD cell_switch
xsw26 SRC26 GP26 GN26 IOUTP IOUTN VBUF VKA AVDD cell_switch
xsw27 SRC27 GP27 GN27 IOUTP IOUTN VBUF VKA AVDD cell_switch
xsw28 SRC28 GP28 GN28 IOUTP IOUTN VBUF VKA AVDD cell_switch
xsw29 SRC29 GP29 GN29 IOUTP IOUTN VBUF VKA AVDD cell_switch
xsw30 SRC30 GP30 GN30 IOUTP IOUTN VBUF VKA AVDD cell_switch
xsw31 SRC31 GP31 GN31 IOUTP IOUTN VBUF VKA AVDD binary_switch0
xsw32 SRC32 GP32 GN32 IOUTP IOUTN VBUF VKA AVDD binary_switch1
xsw33 SRC33 GP33 GN33 IOUTP IOUTN VBUF VKA AVDD binary_switch2
xsw34 SRC34 GP34 GN34 IOUTP IOUTN VBUF VKA AVDD binary_switch3
xsw35 SRC35 GP35 GN35 IOUTP IOUTN VBUF VKA AVDD binary_switch4

* Output bus inside the macro, wire estimate
xbusp IOUTP AVSS cparasitic C=100f
xbusn IOUTN AVSS cparasitic C=100f

.ends idac_array
