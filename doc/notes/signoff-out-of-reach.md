# Sign-off: records of unmet rows

The rows slicer_trim_low, slicer_trim_step and slicer_aperture first carried their three attempts as text in `out_of_reach`. Sign-off reads that key as a list of files holding the attempts' records, so each row ended in an error instead of a measured miss, and the clean-clone run of commit df946c1 failed on them.

Fix: the attempts stand in `signoff/pending` and in the note Slicer: offset trim and input select, and the rows carry no `out_of_reach`.
