* section names as the kit writes them
.LIB hbt_typ   
.lib other.lib hbt_called
.param a=1
.ENDL hbt_typ

.lib hbt_wcs
.endl hbt_wcs
