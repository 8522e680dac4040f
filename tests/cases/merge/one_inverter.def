VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN one_inverter ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 9200 10200 ) ;
COMPONENTS 2 ;
    - inverter INV_8 + PLACED ( 920 0 ) N ;
    - tap TAP + PLACED ( 4600 0 ) N ;
END COMPONENTS
END DESIGN
