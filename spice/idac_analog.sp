* idac_analog

.subckt idac_analog D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 D16 D17 D18 D19 D20 D21 D22 D23 D24 D25 D26 D27 D28 D29 D30 D31 D32 D33 D34 D35 
+ DB0 DB1 DB2 DB3 DB4 DB5 DB6 DB7 DB8 DB9 DB10 DB11 DB12 DB13 DB14 DB15 DB16 DB17 DB18 DB19 DB20 DB21 DB22 DB23 DB24 DB25 DB26 DB27 DB28 DB29 DB30 DB31 DB32 DB33 DB34 DB35 
+ T TB IREF IOUTP IOUTN VLO AVDD AVSS

* Supply feeds, wire estimates
* Each array and the replica get their own AVDD strap, so these are the
* unshared parts of the feed: 0.2 ohm of thick top metal each. A drop here
* lowers every source of that array against the replica, so it shows as DNL
* at the major carries and as gain error.
rfeedu AVDD AVDDU 0.2
rfeedb AVDD AVDDB 0.2
rfeedr AVDD AVDDR 0.2

* Bias and low rail
xbias IREF VBP VBC VBUF VKA VLOB AVDDR AVSS bias_gen
xlow VLOB VLO AVDD AVSS low_rail

* Source arrays
xunary AVDDU VBP VBC SRC0 SRC1 SRC2 SRC3 SRC4 SRC5 SRC6 SRC7 SRC8 SRC9 SRC10 SRC11 SRC12 SRC13 SRC14 SRC15 SRC16 SRC17 SRC18 SRC19 SRC20 SRC21 SRC22 SRC23 SRC24 SRC25 SRC26 SRC27 SRC28 SRC29 SRC30 unary_array
xbinary AVDDB VBP VBC SRC31 SRC32 SRC33 SRC34 SRC35 binary_array

* Drivers and switches, unary 0 to 30 then binary 0 to 4
xdrv0 D0 DB0 T TB GP0 GN0 AVDD VLO cell_driver
xsw0 SRC0 GP0 GN0 IOUTP IOUTN VBUF VKA AVDD cell_switch
xdrv1 D1 DB1 T TB GP1 GN1 AVDD VLO cell_driver
xsw1 SRC1 GP1 GN1 IOUTP IOUTN VBUF VKA AVDD cell_switch
xdrv2 D2 DB2 T TB GP2 GN2 AVDD VLO cell_driver
xsw2 SRC2 GP2 GN2 IOUTP IOUTN VBUF VKA AVDD cell_switch
xdrv3 D3 DB3 T TB GP3 GN3 AVDD VLO cell_driver
xsw3 SRC3 GP3 GN3 IOUTP IOUTN VBUF VKA AVDD cell_switch
xdrv4 D4 DB4 T TB GP4 GN4 AVDD VLO cell_driver
xsw4 SRC4 GP4 GN4 IOUTP IOUTN VBUF VKA AVDD cell_switch
xdrv5 D5 DB5 T TB GP5 GN5 AVDD VLO cell_driver
xsw5 SRC5 GP5 GN5 IOUTP IOUTN VBUF VKA AVDD cell_switch
xdrv6 D6 DB6 T TB GP6 GN6 AVDD VLO cell_driver
xsw6 SRC6 GP6 GN6 IOUTP IOUTN VBUF VKA AVDD cell_switch
xdrv7 D7 DB7 T TB GP7 GN7 AVDD VLO cell_driver
xsw7 SRC7 GP7 GN7 IOUTP IOUTN VBUF VKA AVDD cell_switch
xdrv8 D8 DB8 T TB GP8 GN8 AVDD VLO cell_driver
xsw8 SRC8 GP8 GN8 IOUTP IOUTN VBUF VKA AVDD cell_switch
xdrv9 D9 DB9 T TB GP9 GN9 AVDD VLO cell_driver
xsw9 SRC9 GP9 GN9 IOUTP IOUTN VBUF VKA AVDD cell_switch
xdrv10 D10 DB10 T TB GP10 GN10 AVDD VLO cell_driver
xsw10 SRC10 GP10 GN10 IOUTP IOUTN VBUF VKA AVDD cell_switch
xdrv11 D11 DB11 T TB GP11 GN11 AVDD VLO cell_driver
xsw11 SRC11 GP11 GN11 IOUTP IOUTN VBUF VKA AVDD cell_switch
xdrv12 D12 DB12 T TB GP12 GN12 AVDD VLO cell_driver
xsw12 SRC12 GP12 GN12 IOUTP IOUTN VBUF VKA AVDD cell_switch
xdrv13 D13 DB13 T TB GP13 GN13 AVDD VLO cell_driver
xsw13 SRC13 GP13 GN13 IOUTP IOUTN VBUF VKA AVDD cell_switch
xdrv14 D14 DB14 T TB GP14 GN14 AVDD VLO cell_driver
xsw14 SRC14 GP14 GN14 IOUTP IOUTN VBUF VKA AVDD cell_switch
xdrv15 D15 DB15 T TB GP15 GN15 AVDD VLO cell_driver
xsw15 SRC15 GP15 GN15 IOUTP IOUTN VBUF VKA AVDD cell_switch
xdrv16 D16 DB16 T TB GP16 GN16 AVDD VLO cell_driver
xsw16 SRC16 GP16 GN16 IOUTP IOUTN VBUF VKA AVDD cell_switch
xdrv17 D17 DB17 T TB GP17 GN17 AVDD VLO cell_driver
xsw17 SRC17 GP17 GN17 IOUTP IOUTN VBUF VKA AVDD cell_switch
xdrv18 D18 DB18 T TB GP18 GN18 AVDD VLO cell_driver
xsw18 SRC18 GP18 GN18 IOUTP IOUTN VBUF VKA AVDD cell_switch
xdrv19 D19 DB19 T TB GP19 GN19 AVDD VLO cell_driver
xsw19 SRC19 GP19 GN19 IOUTP IOUTN VBUF VKA AVDD cell_switch
xdrv20 D20 DB20 T TB GP20 GN20 AVDD VLO cell_driver
xsw20 SRC20 GP20 GN20 IOUTP IOUTN VBUF VKA AVDD cell_switch
xdrv21 D21 DB21 T TB GP21 GN21 AVDD VLO cell_driver
xsw21 SRC21 GP21 GN21 IOUTP IOUTN VBUF VKA AVDD cell_switch
xdrv22 D22 DB22 T TB GP22 GN22 AVDD VLO cell_driver
xsw22 SRC22 GP22 GN22 IOUTP IOUTN VBUF VKA AVDD cell_switch
xdrv23 D23 DB23 T TB GP23 GN23 AVDD VLO cell_driver
xsw23 SRC23 GP23 GN23 IOUTP IOUTN VBUF VKA AVDD cell_switch
xdrv24 D24 DB24 T TB GP24 GN24 AVDD VLO cell_driver
xsw24 SRC24 GP24 GN24 IOUTP IOUTN VBUF VKA AVDD cell_switch
xdrv25 D25 DB25 T TB GP25 GN25 AVDD VLO cell_driver
xsw25 SRC25 GP25 GN25 IOUTP IOUTN VBUF VKA AVDD cell_switch
xdrv26 D26 DB26 T TB GP26 GN26 AVDD VLO cell_driver
xsw26 SRC26 GP26 GN26 IOUTP IOUTN VBUF VKA AVDD cell_switch
xdrv27 D27 DB27 T TB GP27 GN27 AVDD VLO cell_driver
xsw27 SRC27 GP27 GN27 IOUTP IOUTN VBUF VKA AVDD cell_switch
xdrv28 D28 DB28 T TB GP28 GN28 AVDD VLO cell_driver
xsw28 SRC28 GP28 GN28 IOUTP IOUTN VBUF VKA AVDD cell_switch
xdrv29 D29 DB29 T TB GP29 GN29 AVDD VLO cell_driver
xsw29 SRC29 GP29 GN29 IOUTP IOUTN VBUF VKA AVDD cell_switch
xdrv30 D30 DB30 T TB GP30 GN30 AVDD VLO cell_driver
xsw30 SRC30 GP30 GN30 IOUTP IOUTN VBUF VKA AVDD cell_switch
xdrv31 D31 DB31 T TB GP31 GN31 AVDD VLO cell_driver
xsw31 SRC31 GP31 GN31 IOUTP IOUTN VBUF VKA AVDD cell_switch
xdrv32 D32 DB32 T TB GP32 GN32 AVDD VLO cell_driver
xsw32 SRC32 GP32 GN32 IOUTP IOUTN VBUF VKA AVDD cell_switch
xdrv33 D33 DB33 T TB GP33 GN33 AVDD VLO cell_driver
xsw33 SRC33 GP33 GN33 IOUTP IOUTN VBUF VKA AVDD cell_switch
xdrv34 D34 DB34 T TB GP34 GN34 AVDD VLO cell_driver
xsw34 SRC34 GP34 GN34 IOUTP IOUTN VBUF VKA AVDD cell_switch
xdrv35 D35 DB35 T TB GP35 GN35 AVDD VLO cell_driver
xsw35 SRC35 GP35 GN35 IOUTP IOUTN VBUF VKA AVDD cell_switch

* Output bus inside the macro, wire estimate
xbusp IOUTP AVSS cparasitic C=100f
xbusn IOUTN AVSS cparasitic C=100f

.ends idac_analog
