VERSION 5.7 ;
SITE puf_site
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.320 BY 2.730 ;
END puf_site
END LIBRARY
