VERSION 5.8 ;
DESIGN one_inverter ;
COMPONENTS 1 ;
    - inverter INV_8 + PLACED ( 920 0 
END DESIGN
