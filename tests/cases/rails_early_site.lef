# AaDoubleSite: tessel_site.lef's double-height site under a name that sorts before CoreSite
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE AaDoubleSite
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.48 BY 7.56 ;
END AaDoubleSite

END LIBRARY
