* a stimulus with no frame line
vamplitude amplitude 0 2.0
