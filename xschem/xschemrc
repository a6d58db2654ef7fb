# xschem start-up file of cinlna-sg13: the kit's own, plus this folder for the project's cells.
source $env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
append XSCHEM_LIBRARY_PATH :[file dirname [info script]]
