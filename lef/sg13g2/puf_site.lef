VERSION 5.7 ;
SITE puf_site
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.500 BY 2.400 ;
END puf_site
END LIBRARY
