# xschem start-up file for railtrim-sampler: the kit's own. The kit's file appends $XSCHEM_USER_LIBRARY_PATH to the
# symbol path; tools/netlist.sh sets it to this folder, so the project's symbols (ota.sym, cmfb.sym) are found.
# By hand, from the project's root: XSCHEM_USER_LIBRARY_PATH=$PWD/xschem xschem --rcfile xschem/xschemrc xschem/core.sch
source $env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
