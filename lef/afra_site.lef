# afra_site: the AFRA row site, 0.48 um by 8 Metal1 tracks of 0.42 um
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE afra_site
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.48 BY 3.36 ;
END afra_site

END LIBRARY
