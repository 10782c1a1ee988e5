# Written by pecan.lef at the bitcell's height (python -m pecan build). Do not edit.
VERSION 5.8 ;
SITE pecan_site
  CLASS CORE ;
  SYMMETRY X Y ;
  SIZE 0.030 BY 4.480 ;
END pecan_site

END LIBRARY
