* The cells of bench compression
* ka_driver_core, extracted by the project
* ka_driver_core
* ka_driver_detector
