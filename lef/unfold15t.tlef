VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

UNITS
  DATABASE MICRONS 1000 ;
END UNITS

SITE unfold15t
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.46 BY 5.10 ;
END unfold15t

END LIBRARY
