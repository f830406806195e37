* ==============================================================================
* gratwin_model.spice  Averaged front end from the OpenVAF modules
* ==============================================================================

* The model cards model_doubler, model_limiter and model_ldo carry the fitted
* parameters and are written by the script that runs the model. vrect_meter
* reads the doubler's output current, as in the top cell.

.subckt gratwin_model LA LB VRECT VOUT VREF VSS
ndoubler    LA LB rect VSS           model_doubler
vrect_meter rect VRECT 0
nlimiter    VRECT LA LB VSS          model_limiter
nldo        VRECT VREF VOUT VSS      model_ldo
.ends gratwin_model
