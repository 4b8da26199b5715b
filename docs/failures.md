# Design failures

Each entry gives the symptom, the cause and the fix. Attempts at a limit that is still missed are
recorded here too, with the run that showed the figure.
