* ------------------------------------------------------------------------------
* sim_no_osdi.spiceinit  Start-up file whose only OSDI line is a comment
* ------------------------------------------------------------------------------

setcs sourcepath = ( $sourcepath $PDK_ROOT/$PDK/libs.tech/ngspice/models )
*osdi '$PDK_ROOT/$PDK/libs.tech/ngspice/osdi/psp103.osdi'
