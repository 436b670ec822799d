* idac_analog

.include $ROOT/spice/idac_array.sp

.subckt idac_analog D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 D16 D17 D18 D19 D20 D21 D22 D23 D24 D25 D26 D27 D28 D29 D30 D31 D32 D33 D34 D35
+ DB0 DB1 DB2 DB3 DB4 DB5 DB6 DB7 DB8 DB9 DB10 DB11 DB12 DB13 DB14 DB15 DB16 DB17 DB18 DB19 DB20 DB21 DB22 DB23 DB24 DB25 DB26 DB27 DB28 DB29 DB30 DB31 DB32 DB33 DB34 DB35
+ T TB IREF IOUTP IOUTN VLO VLOL AVDD AVSS

* Drivers, unary 0 to 30 then binary 0 to 4
xdrv0 D0 DB0 T TB GP0 GN0 AVDD VLO cell_driver
xdrv1 D1 DB1 T TB GP1 GN1 AVDD VLO cell_driver
xdrv2 D2 DB2 T TB GP2 GN2 AVDD VLO cell_driver
xdrv3 D3 DB3 T TB GP3 GN3 AVDD VLO cell_driver
xdrv4 D4 DB4 T TB GP4 GN4 AVDD VLO cell_driver
xdrv5 D5 DB5 T TB GP5 GN5 AVDD VLO cell_driver
xdrv6 D6 DB6 T TB GP6 GN6 AVDD VLO cell_driver
xdrv7 D7 DB7 T TB GP7 GN7 AVDD VLO cell_driver
xdrv8 D8 DB8 T TB GP8 GN8 AVDD VLO cell_driver
xdrv9 D9 DB9 T TB GP9 GN9 AVDD VLO cell_driver
xdrv10 D10 DB10 T TB GP10 GN10 AVDD VLO cell_driver
xdrv11 D11 DB11 T TB GP11 GN11 AVDD VLO cell_driver
xdrv12 D12 DB12 T TB GP12 GN12 AVDD VLO cell_driver
xdrv13 D13 DB13 T TB GP13 GN13 AVDD VLO cell_driver
xdrv14 D14 DB14 T TB GP14 GN14 AVDD VLO cell_driver
xdrv15 D15 DB15 T TB GP15 GN15 AVDD VLO cell_driver
xdrv16 D16 DB16 T TB GP16 GN16 AVDD VLO cell_driver
xdrv17 D17 DB17 T TB GP17 GN17 AVDD VLO cell_driver
xdrv18 D18 DB18 T TB GP18 GN18 AVDD VLO cell_driver
xdrv19 D19 DB19 T TB GP19 GN19 AVDD VLO cell_driver
xdrv20 D20 DB20 T TB GP20 GN20 AVDD VLO cell_driver
xdrv21 D21 DB21 T TB GP21 GN21 AVDD VLO cell_driver
xdrv22 D22 DB22 T TB GP22 GN22 AVDD VLO cell_driver
xdrv23 D23 DB23 T TB GP23 GN23 AVDD VLO cell_driver
xdrv24 D24 DB24 T TB GP24 GN24 AVDD VLO cell_driver
xdrv25 D25 DB25 T TB GP25 GN25 AVDD VLO cell_driver
xdrv26 D26 DB26 T TB GP26 GN26 AVDD VLO cell_driver
xdrv27 D27 DB27 T TB GP27 GN27 AVDD VLO cell_driver
xdrv28 D28 DB28 T TB GP28 GN28 AVDD VLO cell_driver
xdrv29 D29 DB29 T TB GP29 GN29 AVDD VLO cell_driver
xdrv30 D30 DB30 T TB GP30 GN30 AVDD VLO cell_driver
xdrv31 D31 DB31 T TB GP31 GN31 AVDD VLO cell_driver
xdrv32 D32 DB32 T TB GP32 GN32 AVDD VLO cell_driver
xdrv33 D33 DB33 T TB GP33 GN33 AVDD VLO cell_driver
xdrv34 D34 DB34 T TB GP34 GN34 AVDD VLO cell_driver
xdrv35 D35 DB35 T TB GP35 GN35 AVDD VLO cell_driver

* Switch-gate routes, wire estimate
* Each gate net runs from its driver to the switch pair beside the cascode,
* about 10 fF, as the driver's dummy load copies.
xwgp0 GP0 AVSS cparasitic C=10f
xwgn0 GN0 AVSS cparasitic C=10f
xwgp1 GP1 AVSS cparasitic C=10f
xwgn1 GN1 AVSS cparasitic C=10f
xwgp2 GP2 AVSS cparasitic C=10f
xwgn2 GN2 AVSS cparasitic C=10f
xwgp3 GP3 AVSS cparasitic C=10f
xwgn3 GN3 AVSS cparasitic C=10f
xwgp4 GP4 AVSS cparasitic C=10f
xwgn4 GN4 AVSS cparasitic C=10f
xwgp5 GP5 AVSS cparasitic C=10f
xwgn5 GN5 AVSS cparasitic C=10f
xwgp6 GP6 AVSS cparasitic C=10f
xwgn6 GN6 AVSS cparasitic C=10f
xwgp7 GP7 AVSS cparasitic C=10f
xwgn7 GN7 AVSS cparasitic C=10f
xwgp8 GP8 AVSS cparasitic C=10f
xwgn8 GN8 AVSS cparasitic C=10f
xwgp9 GP9 AVSS cparasitic C=10f
xwgn9 GN9 AVSS cparasitic C=10f
xwgp10 GP10 AVSS cparasitic C=10f
xwgn10 GN10 AVSS cparasitic C=10f
xwgp11 GP11 AVSS cparasitic C=10f
xwgn11 GN11 AVSS cparasitic C=10f
xwgp12 GP12 AVSS cparasitic C=10f
xwgn12 GN12 AVSS cparasitic C=10f
xwgp13 GP13 AVSS cparasitic C=10f
xwgn13 GN13 AVSS cparasitic C=10f
xwgp14 GP14 AVSS cparasitic C=10f
xwgn14 GN14 AVSS cparasitic C=10f
xwgp15 GP15 AVSS cparasitic C=10f
xwgn15 GN15 AVSS cparasitic C=10f
xwgp16 GP16 AVSS cparasitic C=10f
xwgn16 GN16 AVSS cparasitic C=10f
xwgp17 GP17 AVSS cparasitic C=10f
xwgn17 GN17 AVSS cparasitic C=10f
xwgp18 GP18 AVSS cparasitic C=10f
xwgn18 GN18 AVSS cparasitic C=10f
xwgp19 GP19 AVSS cparasitic C=10f
xwgn19 GN19 AVSS cparasitic C=10f
xwgp20 GP20 AVSS cparasitic C=10f
xwgn20 GN20 AVSS cparasitic C=10f
xwgp21 GP21 AVSS cparasitic C=10f
xwgn21 GN21 AVSS cparasitic C=10f
xwgp22 GP22 AVSS cparasitic C=10f
xwgn22 GN22 AVSS cparasitic C=10f
xwgp23 GP23 AVSS cparasitic C=10f
xwgn23 GN23 AVSS cparasitic C=10f
xwgp24 GP24 AVSS cparasitic C=10f
xwgn24 GN24 AVSS cparasitic C=10f
xwgp25 GP25 AVSS cparasitic C=10f
xwgn25 GN25 AVSS cparasitic C=10f
xwgp26 GP26 AVSS cparasitic C=10f
xwgn26 GN26 AVSS cparasitic C=10f
xwgp27 GP27 AVSS cparasitic C=10f
xwgn27 GN27 AVSS cparasitic C=10f
xwgp28 GP28 AVSS cparasitic C=10f
xwgn28 GN28 AVSS cparasitic C=10f
xwgp29 GP29 AVSS cparasitic C=10f
xwgn29 GN29 AVSS cparasitic C=10f
xwgp30 GP30 AVSS cparasitic C=10f
xwgn30 GN30 AVSS cparasitic C=10f
xwgp31 GP31 AVSS cparasitic C=10f
xwgn31 GN31 AVSS cparasitic C=10f
xwgp32 GP32 AVSS cparasitic C=10f
xwgn32 GN32 AVSS cparasitic C=10f
xwgp33 GP33 AVSS cparasitic C=10f
xwgn33 GN33 AVSS cparasitic C=10f
xwgp34 GP34 AVSS cparasitic C=10f
xwgn34 GN34 AVSS cparasitic C=10f
xwgp35 GP35 AVSS cparasitic C=10f
xwgn35 GN35 AVSS cparasitic C=10f

* Bias, arrays and switches
xarray GP0 GP1 GP2 GP3 GP4 GP5 GP6 GP7 GP8 GP9 GP10 GP11 GP12 GP13 GP14 GP15 GP16 GP17 GP18 GP19 GP20 GP21 GP22 GP23 GP24 GP25 GP26 GP27 GP28 GP29 GP30 GP31 GP32 GP33 GP34 GP35
+ GN0 GN1 GN2 GN3 GN4 GN5 GN6 GN7 GN8 GN9 GN10 GN11 GN12 GN13 GN14 GN15 GN16 GN17 GN18 GN19 GN20 GN21 GN22 GN23 GN24 GN25 GN26 GN27 GN28 GN29 GN30 GN31 GN32 GN33 GN34 GN35
+ IREF IOUTP IOUTN VLO VLOL AVDD AVSS idac_array

.ends idac_analog
