# =============================================================================
# dsm_site.lef  Core site of the dsm rows
# =============================================================================

VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE dsm_site
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.46 BY 5.44 ;
END dsm_site

END LIBRARY
