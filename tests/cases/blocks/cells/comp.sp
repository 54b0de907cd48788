* Compensation block stand-in
* the column stand-in biases COL on its own, so nothing stands in for comp
