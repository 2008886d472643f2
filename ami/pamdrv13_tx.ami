(pamdrv13_tx
    (Description "pamdrv13 16 GBd PAM4 transmitter, four-tap segmented FFE and trimmed levels")
    (Reserved_Parameters
        (AMI_Version          (Usage Info) (Type String)  (Value "7.0"))
        (Init_Returns_Impulse (Usage Info) (Type Boolean) (Value True))
        (GetWave_Exists       (Usage Info) (Type Boolean) (Value True))
        (Modulation           (Usage Info) (Type String)  (Value "PAM4"))
    )
    (Model_Specific
        (corner (Usage In) (Type String) (List "typical" "slow" "cold" "fast") (Default "typical")
            (Description "corner of the trimmed levels; pair it with the IBIS column of the same corner"))
    )
)
