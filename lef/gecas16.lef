# Written by gecas site
VERSION 5.7 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
SITE gecas16
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.460 BY 5.440 ;
END gecas16

END LIBRARY
