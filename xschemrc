# xschem for this project: the devices library as installed, then the project's symbols (cells/), wherever
# xschem is started from: xschem --rcfile xschemrc benches/kalma_gyrator_tb.sch
append XSCHEM_LIBRARY_PATH :[file join [file dirname [file normalize [info script]]] cells]
