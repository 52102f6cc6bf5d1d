# Logic bench: a trim case that waited for a third count

The case `trim_writes_refused` made its writes once the trim had completed three counts. On stand-in corner files with a few millivolts of offset the trim took several codes, but on the corner files that the model bench measures the slicers sit within one step of balance, so the trim lands after two counts and the case waited for a third forever (the logic bench run timed out after 900 s at case 41 of 42).

Fix: the case now writes four word clocks after the trim command, within the first count, and checks that no count has completed yet, so a trim of any length still sees its writes refused.
