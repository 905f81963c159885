# Design failures

Each entry is a failure met while designing, with its cause and fix.

