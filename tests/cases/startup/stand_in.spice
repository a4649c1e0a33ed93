*ng_script
* A script that runs and sets nothing, in place of settle for the wrong_settle case.
let stand_in = 1
